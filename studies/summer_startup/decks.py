"""Start-up decks for the summer: the project op-amp as a noise-gain-2 inverting stage with raised virtual grounds."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OPAMP = ROOT / "netlist/sky130/opamp.spice"
BUILD = ROOT / "build/studies/summer_startup"

CORNERS = {
    "ss_cold": ("ss", 1.62, -40),
    "tt": ("tt", 1.80, 27),
    "ff_hot": ("ff", 1.98, 125),
}

PROBES = "v(vdd) v(outp) v(outn) v(xp) v(xn) v(xdut.d1) v(xdut.d2) v(xdut.cmfb) v(xdut.tail) i(vsup)"
COLUMNS = ["vdd", "outp", "outn", "xp", "xn", "d1", "d2", "cmfb", "tail", "isup"]

TEMPLATE = """* summer start-up, {name}: {note}
.lib {models} {process}
.include {opamp}
.temp {temp}
.param vdd={vdd} ibias=5u r=50k cload=0.5p

* supply, bias and references
vsup vdd 0 {supply}
iib vdd ibias {bias}
emid mid 0 vdd 0 0.5

* inverting stage, noise gain 2 without the pull-ups
rinp xp {source} {{r}}
rinn xn {source} {{r}}
rfp xp outn {{r}}
rfn xn outp {{r}}
{pullups}
clp outp 0 {{cload}}
cln outn 0 {{cload}}

xdut xp xn outp outn mid ibias vdd 0 opamp
{initial}

.control
set num_threads=1
{analysis}
wrdata {name}.dat {probes}
.endc
.end
"""

# pull-ups of 2r raise the virtual grounds to 0.6 vdd, as in the integrator benches
PULLUPS = """rpup xp vdd {rpu}
rpun xn vdd {rpu}"""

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
    "stress_rpu300k": dict(note="case b with 300 kOhm pull-ups", rpu="300k", stop="200u"),
    "stress_no_pullup": dict(note="case b without pull-ups", rpu=None, stop="2m"),
    "stress_inputs_low": dict(note="case b with the summer inputs at 0 V", rpu="100k", stop="2m",
                              source="0"),
}


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"no SKY130 model library at {library}")
    return library


def deck(name, case, corner, rpu="100k", stop=None, source="mid", note=None):
    process, vdd, temp = CORNERS[corner]
    spec = CASES[case]
    analysis = spec["analysis"]
    if stop is not None:
        analysis = f"tran 10n {stop}"
    return TEMPLATE.format(
        name=name, note=note or f"case {case} at {corner}, {spec['note']}", models=models(),
        process=process, opamp=OPAMP, temp=temp, vdd=vdd,
        supply=spec["supply"].format(vdd=vdd), bias=spec["bias"], source=source,
        pullups=PULLUPS.format(rpu=rpu) if rpu else "* no pull-ups",
        initial=spec["initial"].format(high=vdd - 0.02), analysis=analysis, probes=PROBES)


def write_all():
    BUILD.mkdir(parents=True, exist_ok=True)
    names = []
    for case in CASES:
        for corner in CORNERS:
            names.append(f"{case}_{corner}")
            (BUILD / f"{names[-1]}.sp").write_text(deck(names[-1], case, corner))
    for name, stress in STRESS.items():
        names.append(name)
        (BUILD / f"{name}.sp").write_text(deck(name, "b", "ss_cold", **stress))
    return names
