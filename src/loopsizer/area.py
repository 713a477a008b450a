"""Bounding box of a two-stage op-amp as the SKY130 layout scripts would draw it.

The passives step weighs the op-amps' area before anything is drawn, so we
repeat the placement arithmetic of two_stage.tcl and common.tcl on a sizing.
The transistor rows are stacked from the top with the resistor banks and the
two Miller capacitors below them, and every net ends on a metal3 spine in the
channel at the right. The channel's width depends on how the spines pack into
columns, so the runs of every net are placed as the layout places them.
"""

import math
from dataclasses import dataclass

from loopsizer import render
from loopsizer.errors import KeyedError


class AreaError(KeyedError):
    """A sizing or kit whose op-amp area can't be estimated; the message names the key."""


# Placement grid and pitches

GRID_UM = 0.005  # lay::grid
TRACK_PITCH_UM = 0.46  # lay::track_pitch, metal2 tracks below a row and bank levels
SPINE_PITCH_UM = 0.7  # lay::spine_pitch, metal3 columns of the channel

# Transistor cells

FINGER_SPACE_UM = 0.29  # lay::mos_frame, finger pitch l + 0.29 and the core's end
GATE_OFFSET_UM = {"pfet": 0.32, "nfet": 0.275}  # lay::gate_offset
CORE_MARGIN_UM = 0.295  # lay::mos_frame, core height w + gate offset + 0.295
GATE_PAD_UM = 0.035  # lay::mos_frame, gate centre below the cell origin
RING_SIDE_UM = 0.425  # lay::mos_frame, core to ring on each side
DUMMY_SIDE_UM = 1.285  # lay::mos_frame, core to ring past a dummy finger, plus l
RING_HEIGHT_UM = 0.69  # lay::mos_frame, ring height over the core
RING_EDGE_UM = 0.2  # lay::mos_halfwidth, ring centre line to its outer edge
CELL_EXTENT_UM = 0.3  # lay::mos_cell, right extent past the ring centre line
CELL_GAP_UM = 0.6  # lay::mos_row, between the cells of a row
ROW_TOP_UM = 0.3  # lay::mos_row_height, room above the rings
STRAP_UM = 0.015  # lay::mos_cell, gate strap above the gate pads
BAND_OFFSET_UM = 0.55  # lay::mos_row, first track below the ring bottoms
VIA_HALF_UM = 0.14  # lay::via1, metal2 landing half height

# Stack

ROW_GAP_UM = 0.4  # two_stage_build, track band to the next row
WELL_EDGE_UM = 0.3  # two_stage_build, n-well past the PMOS rows
WELL_CLEAR_UM = 1.0  # two_stage_build, n-well to the first NMOS row
# The kit's pfet cell carries its own n-well 0.27 um past its ring, which sets
# the top of the op-amp. This is the generator's figure, taken from the drawn GDS.
CELL_WELL_UM = 0.27

# Resistor banks

BANK_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)  # lay::bank_model
STRIP_SPACE_UM = 0.48  # lay::bank_frame, strip pitch w + 0.48
HEAD_UM = 1.985  # lay::bank_frame, strip end past half the body
HEAD_BODY_UM = 0.16  # lay::bank_frame, body length l - 0.16
LEVEL_OFFSET_UM = 0.09  # lay::bank, first metal2 level past a strip end
REACH_UM = 0.3  # lay::bank_reach, past the outermost level
BANK_EXTENT_UM = 0.5  # lay::bank, right extent past the last strip
BANK_LEFT_UM = 0.5  # two_stage_build, zero bank's left edge
BANK_GAP_UM = 1.5  # two_stage_build, zero bank to sense bank
FIRST_LEVEL = 2  # two_stage_build, levels the sense bank's links use

# Miller capacitors

CAP_SIDE_UM = 0.93  # two_stage_build, cell edge past the plate on each side
CAP_SPACE_UM = 0.8  # two_stage_build, bank centre to plate edge, plate edge to tab
CAP_HALF_UM = 2.6  # two_stage_build, least half height of the bank block past l
SENSE_CAP_GAP_UM = 1.3  # two_stage_build, Miller cell to sense-capacitor cell, for capm.11 (1.34 um plate to metal3)
SENSE_CAP_CLEAR_UM = 1.0  # two_stage_build, sense plate length within half a Miller side less this

# Channel

CHANNEL_GAP_UM = 0.6  # two_stage_build, right extent to the channel
SPINE_HALF_UM = 0.17  # lay::channel, metal3 spine half width
SPINE_END_UM = 0.2  # lay::channel, spine past its outermost run
SPINE_LEAST_UM = 0.4  # lay::channel, least half length of a spine
SPINE_CLEAR_UM = 1.0  # lay::channel, spines sharing a column keep this gap
RUN_END_UM = {"m2": 0.185, "m4": 0.2}  # lay::channel and lay::via2, run past the spine centre
PIN_UM = 0.5  # lay::pin, port label area above a spine

CHANNEL_NETS = ("vdd", "d1", "cmfb", "d2", "cref", "outp", "sense", "outn", "ibias", "z1", "vcm", "z2",
                "tail", "inp", "ctail", "inn", "vss")
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")

# Transistor rows as the arguments of lay::pair_cell (type, group, drains, gates, source, supply)
PMOS_ROWS = (("pfet", "cm_load", "cmfb", "cref", "cmfb", "cref", "vdd", "vdd"),
             ("pfet", "load", "d1", "d2", "cmfb", "cmfb", "vdd", "vdd"),
             ("pfet", "driver", "outp", "outn", "d1", "d2", "vdd", "vdd"))
INPUT_ROW = ("nfet", "pair", "d1", "d2", "inp", "inn", "tail", "vss")
CMFB_ROW = ("nfet", "cm_pair", "cmfb", "cref", "sense", "vcm", "ctail", "vss")
# mirrors side by side as (group, drain), each gated by ibias with its source on vss
MIRROR_ROW = (("bias", "ibias"), ("tail", "tail"), ("cm_tail", "ctail"))
SINK_ROW = ("nfet", "sink", "outp", "outn", "ibias", "ibias", "vss", "vss")
STARTUP_ROW = ("nfet", "startup", "d1", "d2", "ibias", "ibias", "tail", "vss")

# rows that a cell script adds below the input pair
EXTRA_ROWS = {"opamp": (), "summer": (STARTUP_ROW,)}

TRANSISTOR_GROUPS = ("cm_load", "load", "driver", "pair", "cm_pair", "bias", "tail", "cm_tail", "sink")
RESISTOR_GROUPS = ("zero", "sense")
CAPACITOR_GROUPS = ("miller", "sense_cap")
KIT = render.KITS["sky130"]
# The layout refuses shorter gates, because the generator moves its contacts under 0.3 um.
MIN_GATE_UM = 0.3


@dataclass(frozen=True)
class Cell:
    """One guard-ringed transistor cell: the net of every finger's gate and of every diffusion contact."""
    group: str
    type: str
    w: float
    l: float
    gates: tuple
    contacts: tuple
    supply: str
    dummies: bool = False

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def gate_offset(self):
        return GATE_OFFSET_UM[self.type]

    @property
    def ring_width(self):
        side = self.l + DUMMY_SIDE_UM if self.dummies else RING_SIDE_UM
        return self.fingers * (self.l + FINGER_SPACE_UM) + FINGER_SPACE_UM + 2 * side

    @property
    def ring_height(self):
        return self.w + self.gate_offset + CORE_MARGIN_UM + RING_HEIGHT_UM

    @property
    def half_width(self):
        return self.ring_width / 2 + RING_EDGE_UM


@dataclass(frozen=True)
class Spine:
    x: float
    bottom: float
    top: float
    right: float


def _grid(value):
    steps = math.floor(abs(value) / GRID_UM + 0.5)
    return math.copysign(steps * GRID_UM, value)


def pair_cell(sizes, kind, group, drain_a, drain_b, gate_a, gate_b, source, supply, dummies=False, count=None):
    """Two devices of one group interdigitated A B B A ..., `count` fingers of each (default its m)."""
    size = sizes[group]
    fingers = 2 * (size["m"] if count is None else count)
    gates = tuple(gate_a if ((finger + 1) // 2) % 2 == 0 else gate_b for finger in range(fingers))
    contacts = tuple(source if contact % 2 else (drain_a if (contact // 2) % 2 == 0 else drain_b)
                     for contact in range(fingers + 1))
    return Cell(group, kind, size["w"], size["l"], gates, contacts, supply, dummies)


def single_cell(sizes, group, drain):
    size = sizes[group]
    contacts = tuple(drain if contact % 2 else "vss" for contact in range(size["m"] + 1))
    return Cell(group, "nfet", size["w"], size["l"], ("ibias",) * size["m"], contacts, "vss")


def row_width(cells):
    return sum(2 * cell.half_width + CELL_GAP_UM for cell in cells) - CELL_GAP_UM


def row_height(cells):
    return max(cell.ring_height + ROW_TOP_UM for cell in cells)


def capacitor_block_width(sizes):
    """The Miller capacitor's cell, the gap and the sense capacitor's cell side by side."""
    return sizes["miller"]["w"] + sizes["sense_cap"]["w"] + 4 * CAP_SIDE_UM + SENSE_CAP_GAP_UM


def transistor_rows(sizes, extra_rows=()):
    """The PMOS and NMOS rows from the top, each a list of cells, with the sinks split as the layout splits them."""
    pmos = [[pair_cell(sizes, *args)] for args in PMOS_ROWS]
    nmos = [[pair_cell(sizes, *INPUT_ROW, dummies=True)]]
    nmos += [[pair_cell(sizes, *args)] for args in extra_rows]
    nmos += [[pair_cell(sizes, *CMFB_ROW)], [single_cell(sizes, group, drain) for group, drain in MIRROR_ROW]]

    # sinks over two rows, the second mirrored, when one row would be wider than the rest and the capacitors
    sinks = [pair_cell(sizes, *SINK_ROW)]
    widest = max([capacitor_block_width(sizes)] + [row_width(row) for row in pmos + nmos])
    count = sizes["sink"]["m"]
    if count > 1 and row_width(sinks) > widest:
        first = (count + 1) // 2
        swapped = SINK_ROW[:2] + (SINK_ROW[3], SINK_ROW[2]) + SINK_ROW[4:]
        nmos += [[pair_cell(sizes, *SINK_ROW, count=first)], [pair_cell(sizes, *swapped, count=count - first)]]
    else:
        nmos.append(sinks)
    return pmos, nmos


def _place_row(cells, bottom, runs):
    """Place a row with its ring bottoms at `bottom`; return the bottom of its track band and its right extent."""
    cursor = 0.0
    right = -math.inf
    for cell in cells:
        cursor += cell.half_width
        x = _grid(cursor)
        right = max(right, x + cell.ring_width / 2 + CELL_EXTENT_UM)

        # gate straps, a second gate net one track higher
        y = _grid(bottom + cell.ring_height / 2)
        centre = _grid(-(cell.gate_offset + GATE_PAD_UM) / 2)
        strap = _grid(y + centre + cell.w / 2 + cell.gate_offset) + STRAP_UM
        upper = cell.gates[1] if len(set(cell.gates)) > 1 else None
        for net in dict.fromkeys(cell.gates):
            runs.append((net, "m2", _grid(strap + TRACK_PITCH_UM if net == upper else strap)))
        cursor += cell.half_width + CELL_GAP_UM

    # track band, supplies first
    nets = [cell.supply for cell in cells] + [net for cell in cells for net in cell.contacts]
    y = bottom - BAND_OFFSET_UM
    for net in dict.fromkeys(nets):
        runs.append((net, "m2", _grid(y)))
        y -= TRACK_PITCH_UM
    return y + TRACK_PITCH_UM - VIA_HALF_UM, right


def _bank_end(length):
    return _grid((length - HEAD_BODY_UM) / 2 + HEAD_UM)


def _bank_width(size):
    return 2 * size["segments"] * (size["w"] + STRIP_SPACE_UM) - STRIP_SPACE_UM


def _bank_levels(segments):
    """Metal2 levels that a bank uses above and below its strips."""
    return (4, 4) if segments % 2 else (2, 6)


def _bank_reach(length, top_level, bottom_level):
    end = _bank_end(length)
    return (end + LEVEL_OFFSET_UM + bottom_level * TRACK_PITCH_UM + REACH_UM,
            end + LEVEL_OFFSET_UM + top_level * TRACK_PITCH_UM + REACH_UM)


def _place_bank(size, x, y, ends, top_level, bottom_level, runs):
    """Place a bank centred at (x, y) with the nets (start A, start B, end A, end B); return its right extent."""
    segments = size["segments"]
    pitch = size["w"] + STRIP_SPACE_UM
    count = 2 * segments
    first = x - 0.5 * (count - 1) * pitch
    end = _bank_end(size["l"])
    levels = {"top": top_level, "bottom": bottom_level}
    for chain in (0, 1):
        for segment in range(segments):
            for side in ("bottom", "top"):
                # even segments are entered at the bottom
                entering = (side == "bottom") == (segment % 2 == 0)
                if entering and segment == 0:
                    net = ends[chain]
                elif not entering and segment == segments - 1:
                    net = ends[2 + chain]
                else:
                    continue
                levels[side] += 1
                direction = 1 if side == "top" else -1
                at = y + direction * end
                runs.append((net, "m2", _grid(at + direction * (LEVEL_OFFSET_UM + levels[side] * TRACK_PITCH_UM))))
    return first + (count - 1) * pitch + BANK_EXTENT_UM


def _channel(runs, x):
    """Pack one spine per net into columns from x, as lay::channel does; return net -> Spine."""
    spans = {}
    layers = {}
    for net, layer, y in runs:
        if net not in CHANNEL_NETS:
            raise AreaError(net, "the channel has no spine for this net")
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
        layers.setdefault(net, set()).add(layer)

    columns = []
    spines = {}
    for net in CHANNEL_NETS:
        if net not in spans:
            raise AreaError(net, "no row or bank connects to this spine")
        low, high = spans[net]
        middle = (low + high) / 2
        bottom = min(low - SPINE_END_UM, middle - SPINE_LEAST_UM)
        top = max(high + SPINE_END_UM, middle + SPINE_LEAST_UM)
        column = 0
        while (column < len(columns) and columns[column][0] < top + SPINE_CLEAR_UM
               and columns[column][1] > bottom - SPINE_CLEAR_UM):
            column += 1
        if column == len(columns):
            columns.append((bottom, top))
        else:
            columns[column] = (min(columns[column][0], bottom), max(columns[column][1], top))
        spine_x = _grid(x + SPINE_HALF_UM + column * SPINE_PITCH_UM)
        reach = max(RUN_END_UM[layer] for layer in layers[net])
        spines[net] = Spine(spine_x, _grid(bottom), _grid(top), spine_x + reach)
    return spines


def checked_sizes(sizes, kit="sky130", extra_rows=()):
    """The groups that the layout draws, checked as a sizing file is, with the layout's own limits."""
    if kit == "sg13g2":
        raise AreaError("kit", "no SG13G2 op-amp layout exists to hold a floorplan estimate to; "
                               "only sky130 is estimated")
    if kit != "sky130":
        raise AreaError("kit", f"unknown kit {kit!r}, only 'sky130' has an op-amp layout")
    if not isinstance(sizes, dict):
        raise AreaError("sizes", f"{type(sizes).__name__} is not a table of device groups")

    rows = []
    for index, row in enumerate(extra_rows):
        if isinstance(row, str) or len(row) != len(STARTUP_ROW) or not all(isinstance(item, str) for item in row):
            raise AreaError(f"extra_rows[{index}]", f"{row!r} is not (type, group, drain A, drain B, gate A, "
                                                    "gate B, source, supply)")
        if row[0] != "nfet":
            raise AreaError(f"extra_rows[{index}]", f"{row[0]!r} rows are not drawn below the input pair")
        for net in row[2:]:
            if net not in CHANNEL_NETS:
                raise AreaError(f"extra_rows[{index}]", f"net {net!r} has no spine in the channel")
        rows.append(tuple(row))

    groups = TRANSISTOR_GROUPS + tuple(row[1] for row in rows) + RESISTOR_GROUPS + CAPACITOR_GROUPS
    try:
        checked = render.validate({group: sizes[group] for group in groups if group in sizes}, groups, kit)
    except render.SizingError as error:
        raise AreaError(error.key, error.problem) from None

    # the device of every transistor group as its row draws it
    kinds = {args[1]: args[0] for args in PMOS_ROWS + (INPUT_ROW, CMFB_ROW, SINK_ROW) + tuple(rows)}
    kinds.update({group: "nfet" for group, _ in MIRROR_ROW})
    for group, kind in kinds.items():
        device = checked[group]["device"]
        if device != kind:
            raise AreaError(f"{group}.device", f"the layout draws an {kind} here, not {device!r}")
        if checked[group]["l"] < MIN_GATE_UM:
            raise AreaError(f"{group}.l", f"{checked[group]['l']} um is under the {MIN_GATE_UM} um "
                                          "that the layout rows are drawn for")
    for group in RESISTOR_GROUPS:
        if checked[group]["device"] != KIT.resistor:
            raise AreaError(f"{group}.device", f"the layout draws a {KIT.resistor} bank here, "
                                               f"not {checked[group]['device']!r}")
    for group in CAPACITOR_GROUPS:
        if checked[group]["device"] != KIT.capacitor:
            raise AreaError(f"{group}.device", f"the layout draws a {KIT.capacitor} here, "
                                               f"not {checked[group]['device']!r}")
    room = checked["miller"]["l"] / 2 - SENSE_CAP_CLEAR_UM
    if checked["sense_cap"]["l"] > room + 1e-9:
        raise AreaError("sense_cap.l", f"{checked['sense_cap']['l']} um does not fit between the Miller "
                                       f"capacitors' runs, which leave {room:.4g} um")
    return checked, rows


def opamp_box(sizes, kit="sky130", extra_rows=()):
    """Width and height in um of the bounding box that two_stage.tcl would draw from the sizing."""
    sizes, extra_rows = checked_sizes(sizes, kit, extra_rows)
    pmos, nmos = transistor_rows(sizes, extra_rows)
    runs = []
    right = -math.inf

    # transistor rows
    top = 0.0
    for row in pmos:
        bottom = top - row_height(row)
        well_bottom = bottom - WELL_EDGE_UM
        band, extent = _place_row(row, bottom, runs)
        right = max(right, extent)
        top = band - ROW_GAP_UM
    top = min(top, well_bottom - WELL_CLEAR_UM)
    for row in nmos:
        band, extent = _place_row(row, top - row_height(row), runs)
        right = max(right, extent)
        top = band - ROW_GAP_UM

    # The zero bank's runs cross the sense bank, so they start beyond its levels.
    zero, sense, miller = sizes["zero"], sizes["sense"], sizes["miller"]
    sense_top, sense_bottom = _bank_levels(sense["segments"])
    climb = math.ceil((_bank_end(sense["l"]) - _bank_end(zero["l"])) / TRACK_PITCH_UM)
    zero_level = max(FIRST_LEVEL, max(sense_top, sense_bottom) + climb)
    zero_top, zero_bottom = _bank_levels(zero["segments"])
    reaches = _bank_reach(sense["l"], sense_top, sense_bottom) + _bank_reach(
        zero["l"], zero_level + zero_top - FIRST_LEVEL, zero_level + zero_bottom - FIRST_LEVEL)
    bank_y = top - max(miller["l"] + CAP_HALF_UM, *reaches)

    # banks, zero on the left
    zero_x = BANK_LEFT_UM + _bank_width(zero) / 2
    right = max(right, _place_bank(zero, zero_x, bank_y, ("d1", "d2", "z1", "z2"), zero_level, zero_level, runs))
    sense_x = zero_x + _bank_width(zero) / 2 + BANK_GAP_UM + _bank_width(sense) / 2
    right = max(right, _place_bank(sense, sense_x, bank_y, ("outp", "outn", "sense", "sense"),
                                   FIRST_LEVEL, FIRST_LEVEL, runs))

    # Miller capacitors, bottom plates and top-plate tabs
    right = max(right, miller["w"] + 2 * CAP_SIDE_UM)
    for net, plate, side in (("outp", "z1", 1), ("outn", "z2", -1)):
        cap_y = _grid(bank_y + side * (miller["l"] / 2 + CAP_SPACE_UM))
        runs.append((net, "m4", cap_y))
        runs.append((plate, "m4", _grid(cap_y + side * (miller["l"] / 2 + CAP_SPACE_UM))))

    # sense capacitors right of the Miller capacitors, bottom plates to the outputs, one tab to sense
    cs = sizes["sense_cap"]
    right = max(right, capacitor_block_width(sizes))
    for net, side in (("outp", 1), ("outn", -1)):
        runs.append((net, "m4", _grid(bank_y + side * (cs["l"] / 2 + CAP_SPACE_UM))))
    runs.append(("sense", "m4", _grid(bank_y)))

    spines = _channel(runs, right + CHANNEL_GAP_UM)
    left = -WELL_EDGE_UM
    top = max([CELL_WELL_UM - ROW_TOP_UM] + [spines[net].top + PIN_UM for net in PORTS])
    bottom = min(spine.bottom for spine in spines.values())
    width = max(spine.right for spine in spines.values()) - left
    return width, top - bottom


def opamp_um2(sizes, kit="sky130", extra_rows=()):
    """Bounding-box area in um2 of the op-amp that two_stage.tcl would draw from the sizing."""
    width, height = opamp_box(sizes, kit, extra_rows)
    return width * height
