"""The op-amp sizer's parts: requirements, passives, the small-signal model and the pick."""

import json
import math
from pathlib import Path

import pytest

from loopsizer import sizer

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
CORNERS = [sizer.Corner("tt", "tt", 1.8, 27.0), sizer.Corner("ss_cold", "ss", 1.62, -40.0),
           sizer.Corner("ff_hot", "ff", 1.98, 125.0)]


def requirements(**changes):
    data = {
        "integrator1.dc_gain_db_min": 45.8, "integrator1.gbw_hz_min": 174.5e6,
        "summer.dc_gain_db_min": 50.0, "summer.gbw_hz_min": 71.3e6,
    }
    for corner, sink in (("tt", 38.9), ("ss_cold", 35.0), ("ff_hot", 42.8)):
        data[f"integrator1.{corner}.sink_ua_peak"] = sink
        data[f"integrator1.{corner}.sink_ua_peak_overload"] = sink + 3.5
        data[f"integrator1.{corner}.source_ua_peak"] = sink - 7
    data.update(changes)
    return {key: value for key, value in data.items() if value is not None}


def surroundings(**changes):
    """The op-amps' surroundings as a passives file gives them, with a key set to None left out."""
    tables = {
        "integrator1": {"load_ohm": 50e3, "input_ohm": 20e3, "feedback_f": 1.2e-12, "ground_f": 80e-15,
                        "wire_f": 50e-15, "noise_white_gain": 3e6, "noise_flicker_gain": 32.0,
                        "noise_allowed_v": 1.0},
        "summer": {"load_ohm": 50e3, "input_ohm": 20e3, "ground_f": 40e-15, "wire_f": 20e-15,
                   "noise_white_gain": 2e3, "noise_flicker_gain": 0.02, "noise_allowed_v": 1.0},
    }
    for key, value in changes.items():
        opamp, name = key.split(".")
        if value is None:
            del tables[opamp][name]
        else:
            tables[opamp][name] = value
    return tables


def read_roles(data, around=None):
    return sizer.read_roles(data, around or surroundings(), CORNERS, 1.8, ("integrator1", "summer"))


def tables():
    if not (TABLES / "sky130_nmos_tt.pkl").is_file():
        pytest.fail("build/gmid holds no tables; make gmid builds them")
    return sizer.table_set("sky130", TABLES)


# requirements

def test_roles_take_the_worst_corner_and_the_margin():
    integrator, summer = read_roles(requirements())
    assert integrator.sink_a == pytest.approx(sizer.SINK_MARGIN * 42.8e-6)
    assert integrator.gain_db == sizer.ROW_GAIN_DB
    # 1.2 (0.6 * 1.8 - (0.9 - 0.25)) / 50 kOhm = 10.32 uA, the feedback current at the swing's low end
    assert summer.sink_a == pytest.approx(10.32e-6)
    assert summer.startup and not integrator.startup


def test_overload_peak_wins_when_it_exceeds_the_margin():
    data = requirements(**{"integrator1.ff_hot.sink_ua_peak_overload": 60.0})
    integrator, _ = read_roles(data)
    assert integrator.sink_a == pytest.approx(60e-6)


@pytest.mark.parametrize("key", ["integrator1.gbw_hz_min", "integrator1.ss_cold.sink_ua_peak", "summer.gbw_hz_min"])
def test_missing_requirement_names_its_key(key):
    with pytest.raises(sizer.SizerError) as caught:
        read_roles(requirements(**{key: None}))
    assert caught.value.key == key


@pytest.mark.parametrize("key", ["integrator1.load_ohm", "integrator1.feedback_f", "summer.noise_allowed_v"])
def test_missing_surrounding_names_its_key(key):
    with pytest.raises(sizer.SizerError) as caught:
        read_roles(requirements(), surroundings(**{key: None}))
    assert caught.value.key == f"opamp.{key}"


def test_missing_opamp_table_names_it():
    around = surroundings()
    del around["summer"]
    with pytest.raises(sizer.SizerError) as caught:
        read_roles(requirements(), around)
    assert caught.value.key == "opamp.summer"


@pytest.mark.parametrize("value", [0, -1.0, "fast", True])
def test_garbled_surrounding_names_its_key(value):
    with pytest.raises(sizer.SizerError) as caught:
        read_roles(requirements(), surroundings(**{"summer.load_ohm": value}))
    assert caught.value.key == "opamp.summer.load_ohm"


def test_unknown_role_is_refused():
    with pytest.raises(sizer.SizerError) as caught:
        sizer.read_roles(requirements(), surroundings(), CORNERS, 1.8, ("integrator3",))
    assert caught.value.key == "roles"


def test_requirements_file_missing_or_garbled(tmp_path):
    with pytest.raises(sizer.SizerError, match="no such file"):
        sizer.read_requirements(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"integrator1.gbw_hz_min": ')
    with pytest.raises(sizer.SizerError, match="not readable JSON"):
        sizer.read_requirements(garbled)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(sizer.SizerError, match="not a JSON object"):
        sizer.read_requirements(listed)


# passives

def test_resistor_length_gives_the_resistance_back():
    kit = sizer.KITS["sky130"]
    for ohms in (3e3, 9.8e3, 40e3):
        entry = {"w": kit.resistor_width, "l": sizer.resistor_for(ohms, kit), "segments": 1}
        assert sizer.resistor_ohm(entry, kit) == pytest.approx(ohms, rel=0.002)


def test_resistor_against_the_sheet_formula():
    # 0.69 um by 14.5 um with the kit model's 324.97 Ohm/sq and 525.70 Ohm of heads at that width:
    # 324.97 * 14.5 / 0.69 + 525.70 = 7354.8 Ohm
    kit = sizer.KITS["sky130"]
    assert sizer.resistor_ohm({"w": 0.69, "l": 14.5, "segments": 1}, kit) == pytest.approx(7354.8, rel=1e-3)


def test_capacitor_side_gives_the_capacitance_back():
    kit = sizer.KITS["sky130"]
    for farads in (0.1e-12, 0.21e-12, 0.64e-12):
        assert sizer.capacitor_f(sizer.capacitor_side(farads, kit), kit) == pytest.approx(farads, rel=0.002)
    # 0.64 pF at 2 fF/um2 is 320 um2, a square of 17.89 um with the 0.15 um side increment
    assert sizer.capacitor_side(0.64e-12, kit) == pytest.approx(17.89 - 0.15, abs=0.01)


# small-signal model against hand calculations

def point(gm5, cl, rz_factor=1.0):
    return {"gm1": 100e-6, "gm5": gm5, "g1": 1e-8, "g2": 1e-7, "c1": 1e-17, "cl": cl,
            "rin": 0.0, "cin": 0.0, "rz": rz_factor / gm5}


def test_one_pole_crossover_is_gm1_over_cc():
    # second pole far away: UGF = gm1 / (2 pi Cc) = 15.92 MHz, phase margin 90 degrees
    values = point(10e-3, 10e-15)
    ugf, pm = sizer.Sizer.response(values, 1e-12, values["rz"])
    assert ugf == pytest.approx(100e-6 / (2 * math.pi * 1e-12), rel=0.01)
    assert pm == pytest.approx(90, abs=1.5)


def test_second_pole_at_the_gbw_gives_52_degrees():
    # p2 = gm5 / (2 pi CL) = GBW: |A| = 1 where x^2 (1 + x^2) = 1, x = 0.786, and PM = 90 - atan(0.786)
    gbw = 100e-6 / (2 * math.pi * 1e-12)
    cl = 1e-12
    gm5 = 2 * math.pi * gbw * cl
    values = point(gm5, cl)
    ugf, pm = sizer.Sizer.response(values, 1e-12, values["rz"])
    assert ugf == pytest.approx(0.786 * gbw, rel=0.02)
    assert pm == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=1.0)


def test_nulling_resistor_above_one_over_gm5_adds_phase():
    values = point(0.5e-3, 1e-12)
    _, plain = sizer.Sizer.response(values, 0.3e-12, 1 / 0.5e-3)
    _, nulled = sizer.Sizer.response(values, 0.3e-12, 2.5 / 0.5e-3)
    assert nulled > plain + 10


def test_no_crossover_is_reported_as_none():
    values = point(10e-3, 10e-15)
    values["gm1"] = 1e-12
    assert sizer.Sizer.response(values, 1e-12, values["rz"]) == (0.0, -180.0)


# the pick

def candidate(area):
    return sizer.Candidate({}, 1e-12, 1e3, {}, area)


def test_area_order_in_both_orders():
    small, large = candidate(500.0), candidate(900.0)
    assert sizer.in_area_order([small, large]) == [small, large]
    assert sizer.in_area_order([large, small]) == [small, large]
    assert sizer.in_area_order([]) == []


def test_area_order_keeps_equals_in_their_order():
    first, second = candidate(700.0), candidate(700.0)
    ordered = sizer.in_area_order([first, second])
    assert ordered[0] is first and ordered[1] is second


# requirements the kit or the load can't meet

@pytest.fixture
def narrow(monkeypatch):
    """One choice per device, so that a search costs a second."""
    monkeypatch.setattr(sizer, "PAIR_GM_ID", (16.0,))
    monkeypatch.setattr(sizer, "LOAD_GM_ID", (8.0,))
    monkeypatch.setitem(sizer.SKY130_CHOICES, "driver_gm_id", (12.0,))
    monkeypatch.setattr(sizer, "TAIL_FINGERS", (8,))


def role(data, around=None):
    return read_roles(data, around)[0]


def test_gbw_above_the_kit_names_its_key():
    with pytest.raises(sizer.SizerError) as caught:
        sizer.Sizer("sky130", CORNERS, tables(), role(requirements(**{"integrator1.gbw_hz_min": 1e12}))).reachable()
    assert caught.value.key == "integrator1.gbw_hz_min"
    assert "transit frequency" in str(caught.value)


def test_load_that_leaves_no_gain_names_its_key(narrow):
    with pytest.raises(sizer.SizerError) as caught:
        sizer.Sizer("sky130", CORNERS, tables(), role(requirements(),
                                                      surroundings(**{"integrator1.load_ohm": 300.0}))).size()
    assert caught.value.key == "integrator1.load_ohm"


def test_gain_out_of_reach_without_the_load_names_the_gain(narrow):
    with pytest.raises(sizer.SizerError) as caught:
        sizer.Sizer("sky130", CORNERS, tables(), role(requirements(**{"integrator1.dc_gain_db_min": 95.0}))).size()
    assert caught.value.key == "integrator1.dc_gain_db_min"


def test_unknown_kit_is_refused():
    with pytest.raises(sizer.SizerError) as caught:
        sizer.Sizer("nokit", CORNERS, {}, role(requirements()))
    assert caught.value.key == "kit"


def test_missing_tables_fail(tmp_path):
    with pytest.raises(sizer.SizerError) as caught:
        sizer.table_set("sky130", tmp_path)
    assert caught.value.key == "tables"


def test_bad_requirements_write_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "requirements.json"
    data = requirements(**{"integrator1.gbw_hz_min": None})
    broken.write_text(json.dumps(data))
    out = tmp_path / "sizing"
    assert sizer.main(["specs/ctdsm_sky130.toml", "--out", str(out), "--requirements", str(broken),
                       "--passives", "sizing/sky130/passives.toml"]) == 1
    assert not out.exists()


def test_missing_passives_write_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    given = tmp_path / "requirements.json"
    given.write_text(json.dumps(requirements()))
    out = tmp_path / "sizing"
    assert sizer.main(["specs/ctdsm_sky130.toml", "--out", str(out), "--requirements", str(given),
                       "--passives", str(tmp_path / "absent.toml")]) == 1
    assert not out.exists()


def test_committed_sizing_names_its_generator():
    for name in ("opamp.toml", "opamp_design.toml", "opamp2.toml", "opamp2_design.toml", "summer.toml",
                 "summer_design.toml"):
        first = (ROOT / "sizing/sky130" / name).read_text().splitlines()[0]
        assert first.startswith("# generated by loopsizer.sizer"), name



# the input window at ss_cold

def window_at(monkeypatch, fraction):
    monkeypatch.setattr(sizer, "VX_FRACTION", fraction)
    sized = sizer.Sizer("sky130", CORNERS, tables(), role(requirements()))
    choice = {"pair_gm_id": 20.0, "pair_l": 0.38, "load_gm_id": 8.0, "load_l": 0.98, "driver_gm_id": 12.0,
              "driver_l": 0.38, "mirror_l": 0.98, "tail_fingers": 8, "sink_a": 0.0}
    return sized.evaluate(sized.devices(choice), CORNERS[1], exact=True)["window_v"]


def test_window_holds_at_the_bench_vx(monkeypatch):
    assert window_at(monkeypatch, 0.6) > 0


@pytest.mark.parametrize("fraction", [0.45, 0.8])
def test_window_closes_below_and_above(monkeypatch, fraction):
    # 0.73 V leaves the tail without its saturation voltage, 1.30 V puts the pair in triode
    assert window_at(monkeypatch, fraction) < 0


# the surroundings in the small-signal model

def test_input_network_divides_by_the_capacitors():
    # one pole: with the gate capacitance equal to the capacitors on the input network, the
    # input is halved well above 1/(rin cfb), and so is the unity-gain frequency
    values = point(10e-3, 10e-15)
    plain, _ = sizer.Sizer.response(values, 1e-12, values["rz"])
    values.update({"rin": 1e6, "cin": 1e-12, "cfb": 1e-12})
    divided, _ = sizer.Sizer.response(values, 1e-12, values["rz"])
    assert divided == pytest.approx(plain / 2, rel=0.02)


def test_integrator_load_is_its_capacitor_in_series_with_the_virtual_ground():
    sized = sizer.Sizer("sky130", CORNERS, tables(), role(requirements()))
    # 1.2 pF in series with 80 fF: 1.2 * 0.08 / 1.28 = 75 fF, whatever the op-amp's own input
    assert sized.load_capacitance(100e-15) == pytest.approx(75e-15, rel=1e-12)
    assert sized.load_capacitance(0.0) == pytest.approx(75e-15, rel=1e-12)


def test_noise_limit_just_past_a_winner_moves_the_pick(narrow):
    first = sizer.Sizer("sky130", CORNERS, tables(), role(requirements()))
    best = first.size()
    hot = first.hottest
    referred = first.referred_noise_v(best.devices, first.evaluate(best.devices, hot), hot)
    inside = role(requirements(), surroundings(**{"integrator1.noise_allowed_v": referred * 1.001}))
    assert sizer.Sizer("sky130", CORNERS, tables(), inside).size().devices == best.devices
    outside = role(requirements(), surroundings(**{"integrator1.noise_allowed_v": referred * 0.999}))
    try:
        other = sizer.Sizer("sky130", CORNERS, tables(), outside)
        picked = other.size()
    except sizer.SizerError:
        return
    assert picked.devices != best.devices
    assert other.referred_noise_v(picked.devices, other.evaluate(picked.devices, hot), hot) <= referred * 0.999


def test_zero_peak_is_taken_and_a_negative_one_refused():
    integrator, _ = read_roles(requirements(**{f"integrator1.{corner}.source_ua_peak": 0.0
                                               for corner in ("tt", "ss_cold", "ff_hot")}))
    assert integrator.source_a == 0.0
    with pytest.raises(sizer.SizerError) as caught:
        read_roles(requirements(**{"integrator1.tt.source_ua_peak": -1.0}))
    assert caught.value.key == "integrator1.tt.source_ua_peak"


def test_input_capacitance_is_priced_at_the_capacitors_it_takes():
    # 100 fF at the input takes 9 x 100 fF = 0.9 pF more of each half's capacitor, 2 x 0.9 pF / 2 fF/um2
    integrator = sizer.Sizer("sky130", CORNERS, tables(), role(requirements()))
    points = {"tt": {"cin": 80e-15}, "ff_hot": {"cin": 100e-15}}
    assert integrator.induced_um2(points) == pytest.approx(900.0, rel=0.01)
    summer = sizer.Sizer("sky130", CORNERS, tables(), read_roles(requirements())[1])
    assert summer.induced_um2(points) == 0.0


def test_rank_orders_before_area_in_both_orders():
    cheap, dear = sizer.Candidate({}, 1e-12, 1e3, {}, 900.0, 1000.0), sizer.Candidate({}, 1e-12, 1e3, {}, 500.0, 1500.0)
    assert sizer.in_area_order([dear, cheap]) == [cheap, dear]
    assert sizer.in_area_order([cheap, dear]) == [cheap, dear]


@pytest.mark.parametrize("ratio, meets", [(1.19, False), (1.21, True)])
def test_common_mode_pole_just_either_side_of_its_ratio(ratio, meets):
    # crossover gm_cm gm3 / gm_diode / Cc = 100e-6 * 2 / 1e-12 = 2e8 rad/s; a pole at ratio times that
    point = {"cm_gain_bandwidth": 100e-6 * 2, "cm_pole": ratio * 2e8}
    assert (sizer.Sizer.cm_pole_ratio(point, 1e-12) >= sizer.CM_POLE_RATIO["sky130"]) == meets


# Sense capacitors

def test_sense_plate_is_square_where_it_fits():
    # 100 fF is a square of about 6.8 um, inside the 14 um that a 30 um Miller side leaves
    plate = sizer.sense_plate(100e-15, 30.0, "sky130")
    assert plate["w"] == plate["l"] == sizer.kit_devices.square_side("sky130", 100e-15)
    assert sizer.kit_devices.capacitor_f("sky130", plate["w"], plate["l"]) == pytest.approx(100e-15, rel=0.01)


@pytest.mark.parametrize("step, square", [(0.0, True), (-0.005, False)])
def test_sense_plate_keeps_its_length_within_the_room(step, square):
    side = sizer.kit_devices.square_side("sky130", 100e-15)
    # a Miller side that leaves exactly the square's side, then one grid step less
    miller = 2 * (side + sizer.area_model.SENSE_CAP_CLEAR_UM + step)
    plate = sizer.sense_plate(100e-15, miller, "sky130")
    assert (plate["w"] == plate["l"]) == square
    assert plate["l"] <= miller / 2 - sizer.area_model.SENSE_CAP_CLEAR_UM + 1e-9
    # the longer plate keeps the capacitance to within a grid step of width
    assert sizer.kit_devices.capacitor_f("sky130", plate["w"], plate["l"]) == pytest.approx(100e-15, rel=0.005)


def test_sense_plate_against_a_hand_calculation():
    # 167 fF on a 17.835 um Miller side: l = 7.915 um, and 2 fF/um2 w l + 0.15 fF/um 2 (w + l) + 0.045 fF
    # gives w = (167 - 0.045 - 0.3 x 7.915) / (2 x 7.915 + 0.3) = 10.203 um, 10.205 on the grid
    plate = sizer.sense_plate(167e-15, 17.835, "sky130")
    assert plate["l"] == pytest.approx(7.915)
    assert plate["w"] == pytest.approx(10.203, abs=0.0026)


@pytest.mark.parametrize("farads, miller", [(167e-15, 5.95), (2e-12, 17.835), (-1e-15, 17.835)])
def test_sense_plate_outside_the_kit_is_refused(farads, miller):
    # a room of 1.975 um is under the 2 um least side; 2 pF on 7.915 um needs a 125 um width
    with pytest.raises(sizer.kit_devices.DeviceError):
        sizer.sense_plate(farads, miller, "sky130")


def test_sense_capacitor_is_its_ratio_of_the_cmfb_gate():
    integrator = sizer.Sizer("sky130", CORNERS, tables(), role(requirements()))
    choice = next(integrator.choices())
    devices = integrator.devices(choice)
    cm_pair = devices["cm_pair"]
    vds, vsb = sizer.planned_bias(1.8)["cm_pair"]
    gate = integrator.figures("nmos", cm_pair.length, cm_pair.density, CORNERS[0], vds, vsb)["cgg_w"]
    # drawn on the grid of a square side, within 1 %
    assert integrator.sense_cap(devices) == pytest.approx(sizer.SENSE_CAP_RATIO * gate * cm_pair.total_width,
                                                          rel=0.01)


def test_undrawable_sense_plate_refuses_the_candidate_not_the_search(narrow, monkeypatch):
    def refuse(farads, miller_side, kit):
        raise sizer.kit_devices.DeviceError("farads", "no room")
    monkeypatch.setattr(sizer, "sense_plate", refuse)
    # every candidate is refused, so the search reports its goal, not the plate
    with pytest.raises(sizer.SizerError) as caught:
        sizer.Sizer("sky130", CORNERS, tables(), role(requirements())).size()
    assert not caught.value.key.endswith(".capacitor")


def test_a_refused_plate_leaves_the_other_candidates(narrow, monkeypatch):
    drawn = sizer.sense_plate
    calls = []

    def first_refused(farads, miller_side, kit):
        calls.append(miller_side)
        if len(calls) == 1:
            raise sizer.kit_devices.DeviceError("farads", "no room")
        return drawn(farads, miller_side, kit)
    monkeypatch.setattr(sizer, "sense_plate", first_refused)
    best = sizer.Sizer("sky130", CORNERS, tables(), role(requirements())).size()
    assert len(calls) > 1 and best.csense_f > 0
