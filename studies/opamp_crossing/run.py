#!/usr/bin/env python3
"""The hand-sized op-amp's phase margin at ff, 1.98 V, -40 C with high passives, before and after the mend.

This is the record of the design before the sizer and the passives step, so the netlist and
the opamp_ac bench are those of revision 18ca9b3, read from git: the hand-sized op-amp with the
provisional 50 kOhm, 0.5 pF and 0.2 pF load. Each case edits device lines of that netlist and
runs the bench on the schematic at the crossing. The sizes before the mend are the drivers at
4/0.5 um, 11 sink fingers, a 16 um nulling resistor and 18 um Miller plates. Writes results.txt
beside this file.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build/studies/opamp_crossing"
REVISION = "18ca9b3"
NETLIST = "netlist/sky130/opamp.spice"
BENCH = "benches/opamp_ac.sp"
WORKERS = 2
CROSSING = {"process": "ff", "vdd": 1.98, "temp": -40, "passives": "high"}
TYPICAL = {"process": "tt", "vdd": 1.8, "temp": 27, "passives": "nom"}
FIGURES = ("gm1_us", "gm5_us", "gain_db", "ugf_mhz", "pm_deg")
PROBES = """let gm1_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gm5_us = @m.xdut.xm5.msky130_fd_pr__pfet_01v8[gm]*1e6
print gm1_us gm5_us"""


def header(process, vdd, temp, passives):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high"}[passives]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {library}/continuous/parameters_fet_{process}.spice",
             f".include {library}/continuous/parameters_res_{passives}.spice",
             f".include {library}/continuous/parameters_cap_{passives}.spice"]
    lines += [f".include {library}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {library}/corners/{process}.spice",
              f".include {library}/corners/{process}/specialized_cells.spice",
              f".include {library}/rescap/{rescap}.spice", f".include {library}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def edited(text, pattern, replacement, lines=2):
    """One edit of the netlist, by default of both sides' device lines; any other count of matches stops the study."""
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != lines:
        sys.exit(f"opamp_crossing: {pattern!r} matched {count} lines of the netlist, not {lines}")
    return text


def sized(netlist, driver=None, sink=None, zero=None, miller=None, extra_c1=None):
    text = netlist
    if driver:
        text = edited(text, r"^(XM[56] .*pfet_01v8) W=\S+ L=\S+", rf"\1 W={driver[0]} L={driver[1]}")
    if sink:
        text = edited(text, r"^(XM[78] .*nfet_01v8 W=\S+ L=\S+) m=\d+", rf"\1 m={sink}")
    if zero:
        text = edited(text, r"^(XRZ[12] .*res_high_po_0p69) L=\S+", rf"\1 L={zero}")
    if miller:
        text = edited(text, r"^(XCC[12] .*cap_mim_m3_1) W=\S+ L=\S+", rf"\1 W={miller} L={miller}")
    if extra_c1:
        text = edited(text, r"^(\.ends opamp)$", f"CX1 d1 vss {extra_c1}\nCX2 d2 vss {extra_c1}\n\\1", lines=1)
    return text


BEFORE = {"driver": (4, 0.5), "sink": 11, "zero": 16, "miller": 18}
CASES = [
    ("before", CROSSING, BEFORE),
    ("before, tt", TYPICAL, BEFORE),
    ("before, ss, 1.62 V, 125 C", {"process": "ss", "vdd": 1.62, "temp": 125, "passives": "nom"}, BEFORE),
    ("before, Rz 12 um", CROSSING, BEFORE | {"zero": 12}),
    ("before, Rz 20 um", CROSSING, BEFORE | {"zero": 20}),
    ("before, 50 fF more on d1, d2", CROSSING, BEFORE | {"extra_c1": "50f"}),
    ("before, drivers 2.8/0.35", CROSSING, BEFORE | {"driver": (2.8, 0.35)}),
    ("after", CROSSING, {}),
    ("after, 50 fF more on d1, d2", CROSSING, {"extra_c1": "50f"}),
    ("after, tt", TYPICAL, {}),
]


def recorded(path):
    """A file as it stood at REVISION; a missing revision or file stops the study."""
    result = subprocess.run(["git", "show", f"{REVISION}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"opamp_crossing: no {path} at revision {REVISION}: {result.stderr.strip()}")
    return result.stdout


def simulate(index, netlist, bench):
    label, point, change = CASES[index]
    netlist = sized(netlist, **change)
    title, _, body = bench.partition("\n")
    body = body.replace("print vx_v vocm_v opamp_idd_ua", "print vx_v vocm_v opamp_idd_ua\n" + PROBES)
    folder = BUILD / f"case{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "opamp.spice").write_text(netlist)
    (folder / "deck.sp").write_text("\n".join([title, header(**point), ".include opamp.spice", body]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, flags=re.M))
    if result.returncode != 0 or any(name not in found for name in FIGURES):
        raise RuntimeError(f"ngspice failed on case {label!r}, see {folder / 'deck.log'}")
    return [float(found[name]) for name in FIGURES]


def main():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    netlist, bench = recorded(NETLIST), recorded(BENCH)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda index: simulate(index, netlist, bench), range(len(CASES))))
    lines = [f"Generated by studies/opamp_crossing/run.py on the schematic of {NETLIST}",
             f"and the bench {BENCH}, both as they stood at revision {REVISION}.",
             "This is the record of the hand-sized op-amp with the provisional 50 kOhm, 0.5 pF and 0.2 pF",
             "load, before the sizer and the passives step. make crossings sweeps the sized op-amps.",
             "Crossing: ff, 1.98 V, -40 C, high passives, unless the case names another.", "",
             f"{'case':32s} {'gm1 uS':>7s} {'gm5 uS':>7s} {'gain dB':>8s} {'UGF MHz':>8s} {'PM deg':>7s}"]
    for (label, _, _), (gm1, gm5, gain, ugf, margin) in zip(CASES, rows):
        lines.append(f"{label:32s} {gm1:7.1f} {gm5:7.1f} {gain:8.2f} {ugf:8.1f} {margin:7.1f}")
    (Path(__file__).resolve().parent / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
