"""The common-mode loop bench's way of opening the loop, on a loop whose gain is known in closed form."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from loopsizer import opamp, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/opamp_cmloop.sp"
CASE = ROOT / "tests/cases/cmloop_known.sp"
VALUES = {"gm": 1e-3, "ro": 1e6, "co": 2e-12, "rs": 30e3, "ca": 50e-15, "cb": 250e-15}


def opening():
    """The bench from its 0 V break source on, without the op-amp's instance."""
    lines = BENCH.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("vbreak "))
    return [line for line in lines[start:] if not line.startswith("xdut ")]


def measured(tmp_path, **changes):
    text = CASE.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value:g}", text, count=1)
        assert count == 1, name
    deck = tmp_path / "cmloop_known.sp"
    deck.write_text(text + "\n".join(opening()) + "\n")
    output, _ = spice.run(deck, "tt", [])
    return opamp.figures(output, ["cm_loop_db", "cm_crossover_mhz", "cm_pm_deg"])


def closed_form(gm, ro, co, rs, ca, cb, loaded=True):
    """Crossover in MHz and phase margin in degrees of the case's loop, with the gate side's
    capacitance on the sense node (loaded) or, as a loop opened with an ideal source would
    have it, away from it."""
    ct = ca + cb if loaded else ca
    f = np.logspace(4, 9, 200001)
    s = 2j * math.pi * f
    branch = rs + 1 / (s * ct)
    zo = 1 / (1 / ro + s * co + 1 / branch)
    loop = gm * zo / (1 + s * rs * ct)
    index = np.argmax(np.abs(loop) < 1)
    return f[index] / 1e6, 180 + math.degrees(np.angle(loop[index]))


def test_closed_form_tells_the_opened_loops_apart():
    loaded, naive = closed_form(**VALUES), closed_form(**VALUES, loaded=False)
    assert naive[1] - loaded[1] > 20


def test_bench_opening_gives_the_loaded_loop(tmp_path):
    found = measured(tmp_path)
    crossover, margin = closed_form(**VALUES)
    assert found["cm_crossover_mhz"] == pytest.approx(crossover, rel=0.01)
    assert found["cm_pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["cm_loop_db"] == pytest.approx(20 * math.log10(VALUES["gm"] * VALUES["ro"]), abs=0.1)


def test_bench_opening_with_the_gate_side_heavier(tmp_path):
    changed = dict(VALUES, cb=1e-12)
    found = measured(tmp_path, cb=1e-12)
    crossover, margin = closed_form(**changed)
    assert found["cm_crossover_mhz"] == pytest.approx(crossover, rel=0.01)
    assert found["cm_pm_deg"] == pytest.approx(margin, abs=1.0)


def test_loop_that_never_crosses_over_gives_no_figure(tmp_path):
    with pytest.raises((opamp.MeasureError, spice.SimulationError)):
        measured(tmp_path, gm=1e-7)
