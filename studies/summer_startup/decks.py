"""Start-up decks for the summer op-amp without its start-up pair, in the summer's own network.

The network comes from the passives include that benches/summer_startup.sp names, found from
the bench's folder as signoff finds it, and the op-amp is netlist/sky130/summer.spice with the
start-up pair XMS1 and XMS2 taken out, so the runs show the state that the pair is there for.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SUMMER = ROOT / "netlist/sky130/summer.spice"
BENCH = ROOT / "benches/summer_startup.sp"
BUILD = ROOT / "build/studies/summer_startup"
BARE = BUILD / "summer_without_startup.spice"
SOURCE = BUILD / "source.txt"
STARTUP_DEVICES = ("XMS1", "XMS2")

CORNERS = {
    "ss_cold": ("ss", 1.62, -40),
    "tt": ("tt", 1.80, 27),
    "ff_hot": ("ff", 1.98, 125),
}

PROBES = "v(vdd) v(outp) v(outn) v(xp) v(xn) v(xdut.d1) v(xdut.d2) v(xdut.cmfb) v(xdut.tail) i(vsup)"
COLUMNS = ["vdd", "outp", "outn", "xp", "xn", "d1", "d2", "cmfb", "tail", "isup"]

TEMPLATE = """* summer start-up, {name}: {note}
.lib {models} {process}
.include {passives}
.include {opamp}
.temp {temp}
.param vdd={vdd} ibias=5u

* supply, bias and references
vsup vdd 0 {supply}
iib vdd ibias {bias}
emid mid 0 vdd 0 0.5

* input paths: the a0 and kb T-networks and the a1 and a2 paths, all from {source}
ra0ap {source} a0p {{ra0_arm}}
ra0bp a0p xp {{ra0_arm}}
ra0an {source} a0n {{ra0_arm}}
ra0bn a0n xn {{ra0_arm}}
ra0sh a0p a0n {{ra0_shunt}}
rkbap {source} kbp {{rkb_arm}}
rkbbp kbp xp {{rkb_arm}}
rkban {source} kbn {{rkb_arm}}
rkbbn kbn xn {{rkb_arm}}
rkbsh kbp kbn {{rkb_shunt}}
ra1p xp {source} {{ra1}}
ra1n xn {source} {{ra1}}
ra2p xp {source} {{ra2}}
ra2n xn {source} {{ra2}}

* feedback, pull-ups, and the comparator's input with wiring
rsfp xp outn {{rsf}}
rsfn xn outp {{rsf}}
{pullups}
cwp outp 0 {{wires}}
cwn outn 0 {{wires}}

xdut xp xn outp outn mid ibias vdd 0 summer
{initial}

.control
set num_threads=1
{analysis}
wrdata {name}.dat {probes}
.endc
.end
"""

# the pull-ups hold the virtual grounds at vx_fraction of vdd in operation
PULLUPS = """rpup xp vdd {rpu}
rpun xn vdd {rpu}"""
NOMINAL_PULLUP = "{rspu}"

# outputs at 0 V need the PMOS output devices off, so the first-stage drains start near vdd
FORCED_LOW = ".ic v(outp)=0 v(outn)=0 v(xdut.d1)={high:.2f} v(xdut.d2)={high:.2f}"

# supply, bias and initial state of each start-up case
CASES = {
    "op": dict(note="operating point", supply="dc {vdd}", bias="dc 5u", initial="", analysis="op"),
    "a": dict(note="supply ramped to vdd in 1 us with the bias on, every node from 0 V",
              supply="pwl(0 0 1u {vdd})", bias="dc 5u", initial="", analysis="tran 2n 40u uic"),
    "b": dict(note="supply up, outputs at 0 V and first-stage drains at vdd - 20 mV",
              supply="dc {vdd}", bias="dc 5u", initial=FORCED_LOW, analysis="tran 2n 40u"),
    "c": dict(note="supply and bias ramped together in 1 us, every node from 0 V",
              supply="pwl(0 0 1u {vdd})", bias="pwl(0 0 1u 5u)", initial="", analysis="tran 2n 40u uic"),
}

# case b at ss_cold with a lower starting Vx
STRESS = {
    "stress_pullup_3x": dict(note="case b with pull-ups of three times rspu", rpu="{3*rspu}", stop="200u"),
    "stress_no_pullup": dict(note="case b without pull-ups", rpu=None, stop="2m"),
    "stress_inputs_low": dict(note="case b with the summer inputs at 0 V", stop="2m", source="0"),
}


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"no SKY130 model library at {library}")
    return library


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.M)


def passives(bench=BENCH):
    """The passives include that the bench names, resolved from the bench's folder."""
    bench = Path(bench)
    if not bench.is_file():
        raise SystemExit(f"no bench {bench}")
    found = [name for name in INCLUDE.findall(bench.read_text()) if name.endswith("passives.spice")]
    if len(found) != 1:
        raise SystemExit(f"{bench} includes {len(found)} passives files, not one")
    path = Path(found[0]) if Path(found[0]).is_absolute() else (bench.parent / found[0]).resolve()
    if not path.is_file():
        raise SystemExit(f"{bench}: included {found[0]} is not a file")
    return path


def without_startup(netlist):
    """The summer's netlist with its start-up pair taken out; a netlist without both devices stops the study."""
    kept, dropped = [], []
    for line in netlist.splitlines():
        name = line.split(maxsplit=1)[0] if line.strip() else ""
        (dropped if name in STARTUP_DEVICES else kept).append(line)
    if sorted(line.split()[0] for line in dropped) != sorted(STARTUP_DEVICES):
        raise SystemExit(f"expected one line each of {', '.join(STARTUP_DEVICES)} in the summer's netlist")
    return "\n".join(kept) + "\n"


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def deck(name, case, corner, rpu=NOMINAL_PULLUP, stop=None, source="mid", note=None, include=None):
    process, vdd, temp = CORNERS[corner]
    spec = CASES[case]
    analysis = spec["analysis"]
    if stop is not None:
        analysis = f"tran 10n {stop}"
    return TEMPLATE.format(
        name=name, note=note or f"case {case} at {corner}, {spec['note']}", models=models(),
        process=process, passives=include or passives(), opamp=BARE, temp=temp, vdd=vdd,
        supply=spec["supply"].format(vdd=vdd), bias=spec["bias"], source=source,
        pullups=PULLUPS.format(rpu=rpu) if rpu else "* no pull-ups",
        initial=spec["initial"].format(high=vdd - 0.02), analysis=analysis, probes=PROBES)


def write_all():
    BUILD.mkdir(parents=True, exist_ok=True)
    if not SUMMER.is_file():
        raise SystemExit(f"no summer netlist {SUMMER}")
    BARE.write_text(without_startup(SUMMER.read_text()))
    include = passives()
    SOURCE.write_text(f"revision {revision()}\nop-amp {SUMMER.relative_to(ROOT)}\npassives {include.relative_to(ROOT)}\n")
    names = []
    for case in CASES:
        for corner in CORNERS:
            names.append(f"{case}_{corner}")
            (BUILD / f"{names[-1]}.sp").write_text(deck(names[-1], case, corner, include=include))
    for name, stress in STRESS.items():
        names.append(name)
        (BUILD / f"{name}.sp").write_text(deck(name, "b", "ss_cold", include=include, **stress))
    return names
