"""The [loop] table of the specification, read through the design command and through read_loop."""

import json
import math
import re
from pathlib import Path

import pytest

from loopsizer import cli, conversion

ROOT = Path(__file__).resolve().parents[1]
SPEC = (ROOT / "specs/ctdsm_sky130.toml").read_text()
PROTOTYPE = SPEC.split("[loop.prototype]\n")[1]
GAINS = re.search(r"^integrator_gains = (\[.*\])$", SPEC, re.MULTILINE).group(1)
DOUBLE_ZERO = "[[1.0, 0.0], [1.0, 0.0]]"
ORIGIN = "[[0.0, 0.0], [0.0, 0.0]]"
UPPER_ZERO = f"[{math.cos(0.01)}, {math.sin(0.01)}]"
LOWER_ZERO = f"[{math.cos(0.01)}, {-math.sin(0.01)}]"


# text edits of the default specification

def edit(old, new):
    # An edit that matches nothing would leave the default specification, which passes, so refuse it.
    if SPEC.count(old) != 1:
        raise ValueError(f"{old!r} is not in the default specification exactly once")
    return SPEC.replace(old, new)


def prototype(text):
    return edit(PROTOTYPE, text)


def roots(zeros, poles):
    return prototype(f"zeros = {zeros}\npoles = {poles}\n")


def loop_filter(text):
    return prototype(f"loop_filter = {{ {text} }}\n")


def pulses(text):
    return SPEC + "\n[loop.dac_pulses]\n" + text


# one design run

def run(project, text):
    (project / "specs/ctdsm_sky130.toml").write_text(text)
    return cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout", "--no-behavioural"])


def check(project, capsys, text, key):
    """Run the design; key None means the specification must pass."""
    status = run(project, text)
    err = capsys.readouterr().err
    if key is None:
        assert status == 0, err
        assert (project / "build/ctdsm_sky130/coefficients.json").is_file()
        return
    assert status == 1
    message = err.strip().splitlines()
    assert len(message) == 1 and f": {key}: " in message[0], message
    assert not (project / "build").exists()


# keys of the table

@pytest.mark.parametrize("text, key", [
    pytest.param(SPEC.split("\n[loop]")[0] + "\n", "loop", id="no-loop-table"),
    pytest.param(edit("[opamp]", "loop = 2\n\n[opamp]").split("\n[loop]")[0] + "\n", "loop",
                 id="loop-not-a-table"),
    pytest.param(edit("order = 2\n", ""), "loop.order", id="missing-order"),
    pytest.param(edit("osr = 64\n", ""), "loop.osr", id="missing-osr"),
    pytest.param(edit('delay_form = "half"\n', ""), "loop.delay_form", id="missing-delay-form"),
    pytest.param(edit("summer_pole_wt = 10.0\n", ""), "loop.summer_pole_wt", id="missing-summer-pole"),
    pytest.param(edit(f"integrator_gains = {GAINS}\n", ""), "loop.integrator_gains", id="missing-gains"),
    pytest.param(edit("\n[loop.prototype]\n" + PROTOTYPE, ""), "loop.prototype", id="missing-prototype"),
    pytest.param(edit("[loop]\n", "[loop]\nquantiser_levels = 2\n"), "loop.quantiser_levels", id="unknown-in-loop"),
    pytest.param(prototype(PROTOTYPE + "ripple_db = 0.1\n"), "loop.prototype.ripple_db", id="unknown-in-prototype"),
    pytest.param(pulses("main = [0.5, 1.5]\ntrim = [0.5, 1.5]\n"), "loop.dac_pulses.trim", id="unknown-in-pulses"),
])
def test_loop_keys(project, capsys, text, key):
    check(project, capsys, text, key)


# scalar values

@pytest.mark.parametrize("text, key", [
    pytest.param(edit("order = 2", "order = 3"), "loop.order", id="order-3"),
    pytest.param(edit("order = 2", 'order = "2"'), "loop.order", id="order-string"),
    pytest.param(edit("order = 2", "order = 2.0"), "loop.order", id="order-float"),
    pytest.param(edit("osr = 64", "osr = 63.9"), "loop.osr", id="osr-63.9"),
    pytest.param(edit("osr = 64", "osr = 64.0"), None, id="osr-64.0"),
    pytest.param(edit("osr = 64", "osr = 0"), "loop.osr", id="osr-zero"),
    pytest.param(edit("osr = 64", "osr = -64"), "loop.osr", id="osr-negative"),
    pytest.param(edit('delay_form = "half"', 'delay_form = "quarter"'), "loop.delay_form", id="form-quarter"),
    pytest.param(edit('delay_form = "half"', 'delay_form = "unit"'), None, id="form-unit"),
    pytest.param(edit("summer_pole_wt = 10.0", "summer_pole_wt = 0"), "loop.summer_pole_wt", id="summer-zero"),
    pytest.param(edit("summer_pole_wt = 10.0", "summer_pole_wt = 0.1"), None, id="summer-0.1"),
    pytest.param(edit("summer_pole_wt = 10.0", "summer_pole_wt = -1"), "loop.summer_pole_wt", id="summer-negative"),
    pytest.param(edit("summer_pole_wt = 10.0", "summer_pole_wt = nan"), "loop.summer_pole_wt", id="summer-nan"),
    pytest.param(edit("summer_pole_wt = 10.0", 'summer_pole_wt = "fast"'), "loop.summer_pole_wt",
                 id="summer-string"),
    pytest.param(edit("summer_pole_wt = 10.0", "summer_pole_wt = inf"), None, id="summer-inf"),
    pytest.param(edit(GAINS, "[1.0]"), "loop.integrator_gains", id="gains-one"),
    pytest.param(edit(GAINS, "[1.0, 0.5, 0.25]"), "loop.integrator_gains", id="gains-three"),
    pytest.param(edit(GAINS, "[0.0, 0.5]"), "loop.integrator_gains", id="gains-zero"),
    pytest.param(edit(GAINS, "[1.0, -0.5]"), "loop.integrator_gains", id="gains-negative"),
    pytest.param(edit(GAINS, '[1.0, "0.5"]'), "loop.integrator_gains", id="gains-string"),
])
def test_loop_values(project, capsys, text, key):
    check(project, capsys, text, key)


# prototype NTF

@pytest.mark.parametrize("text, key", [
    pytest.param(prototype("out_of_band_gain = 1.0\noptimised_zero = true\n"),
                 "loop.prototype.out_of_band_gain", id="gain-1.0"),
    pytest.param(prototype("out_of_band_gain = 1.0001\noptimised_zero = true\n"), None, id="gain-1.0001"),
    pytest.param(prototype("out_of_band_gain = 4.0\noptimised_zero = true\n"), None, id="gain-4.0"),
    pytest.param(prototype("out_of_band_gain = 4.0001\noptimised_zero = true\n"),
                 "loop.prototype.out_of_band_gain", id="gain-4.0001"),
    pytest.param(prototype("out_of_band_gain = 1.5\noptimised_zero = 1\n"),
                 "loop.prototype.optimised_zero", id="optimised-zero-integer"),

    pytest.param(roots(DOUBLE_ZERO, "[[1.0, 0.0], [0.0, 0.0]]"), "loop.prototype.poles", id="pole-on-circle"),
    pytest.param(roots(DOUBLE_ZERO, "[[1.0001, 0.0], [0.0, 0.0]]"), "loop.prototype.poles", id="pole-1.0001"),
    pytest.param(roots(DOUBLE_ZERO, "[[0.9999, 0.0], [0.0, 0.0]]"), None, id="pole-0.9999"),
    pytest.param(roots(DOUBLE_ZERO, "[[0.0, 1.0001], [0.0, -1.0001]]"), "loop.prototype.poles",
                 id="pole-pair-1.0001"),
    pytest.param(roots(DOUBLE_ZERO, "[[0.0, 0.9999], [0.0, -0.9999]]"), None, id="pole-pair-0.9999"),
    pytest.param(roots("[[1.0, 0.0], [1.0, 0.0], [1.0, 0.0]]", ORIGIN), "loop.prototype", id="three-zeros"),
    pytest.param(roots("[[1.0, 0.0]]", ORIGIN), "loop.prototype", id="one-zero"),
    pytest.param(roots("[[0.9, 0.0], [0.9, 0.0]]", ORIGIN), "loop.prototype.zeros", id="zero-off-circle"),
    pytest.param(roots(f"[{UPPER_ZERO}, [1.0, 0.0]]", ORIGIN), "loop.prototype.zeros", id="zero-without-conjugate"),
    pytest.param(roots(f"[{UPPER_ZERO}, {LOWER_ZERO}]", ORIGIN), None, id="zero-pair"),
    pytest.param(roots("[[1.0, 0.0], [-1.0, 0.0]]", ORIGIN), "loop.prototype.zeros", id="zeros-at-plus-minus-1"),
    pytest.param(roots("[1.0, [1.0, 0.0]]", ORIGIN), "loop.prototype.zeros", id="zero-a-number"),
    pytest.param(roots('[["1.0", "0.0"], [1.0, 0.0]]', ORIGIN), "loop.prototype.zeros", id="zero-strings"),
    pytest.param(roots("[]", ORIGIN), "loop.prototype.zeros", id="zeros-empty"),

    pytest.param(loop_filter("b = [1, 2, -1], a = [1, -2, 1]"), "loop.prototype.loop_filter", id="filter-b0"),
    pytest.param(loop_filter("b = [0, 2, -1], a = [0, -2, 1]"), "loop.prototype.loop_filter", id="filter-a0"),
    pytest.param(loop_filter("b = [0, 2, -1]"), "loop.prototype.loop_filter", id="filter-no-a"),
    pytest.param(loop_filter('b = [0, "2", -1], a = [1, -2, 1]'), "loop.prototype.loop_filter.b",
                 id="filter-string"),
    pytest.param(loop_filter("b = [0, 2, -1], a = [1, -2, 1]"), None, id="filter-double-integrator"),
])
def test_prototype(project, capsys, text, key):
    check(project, capsys, text, key)


# DAC pulses

@pytest.mark.parametrize("text, key", [
    pytest.param(pulses("main = [1.5, 0.5]\n"), "loop.dac_pulses.main", id="main-reversed"),
    pytest.param(pulses("main = [1.0, 1.0]\n"), "loop.dac_pulses.main", id="main-empty"),
    pytest.param(pulses("main = [1.0, 1.0001]\n"), None, id="main-short"),
    pytest.param(pulses("kb = [1.2, 1.4]\n"), "loop.dac_pulses.kb", id="kb-after-first-sample"),
    pytest.param(pulses("kb = [0.99, 1.4]\n"), None, id="kb-over-first-sample"),
    pytest.param(pulses("main = [0.5, 2.5]\n"), "loop.dac_pulses.main", id="main-past-second-sample"),
    pytest.param(pulses("main = [0.5, 2.0]\n"), None, id="main-to-second-sample"),
    pytest.param(pulses("main = [-0.5, 0.5]\n"), "loop.dac_pulses.main", id="main-before-edge"),
    pytest.param(pulses("main = [0.0, 1.0]\n"), None, id="main-from-edge"),
    pytest.param(pulses("main = 0.5\n"), "loop.dac_pulses.main", id="main-not-a-pair"),
    pytest.param(pulses("main = [0.6, 1.6]\nkb = [0.6, 1.6]\n"), None, id="custom-pair"),
])
def test_dac_pulses(project, capsys, text, key):
    check(project, capsys, text, key)


# read_loop and convert called directly

def test_read_loop_refuses_a_list():
    with pytest.raises(conversion.ConversionError) as error:
        conversion.read_loop([["order", 2]], 32e6, 250e3)
    assert error.value.key == "loop"


@pytest.mark.parametrize("form, key", [("half", None), ("unit", None), ("quarter", "delay_form")])
def test_convert_delay_form(form, key):
    ntf = conversion.synthesise(64, 1.5, True)
    if key is None:
        assert conversion.convert(ntf, form).form == form
        return
    with pytest.raises(conversion.ConversionError) as error:
        conversion.convert(ntf, form)
    assert error.value.key == key


# coefficients.json

def test_coefficients_file(project):
    assert run(project, SPEC) == 0
    summary = json.loads((project / "build/ctdsm_sky130/coefficients.json").read_text())
    assert {"coefficients", "rc_products_s", "summer_term", "dt_equivalent"} <= set(summary)
    assert set(summary["coefficients"]) == {"k1", "k2", "a0", "a1", "a2", "kb", "g"}
    assert all(math.isfinite(value) for value in summary["coefficients"].values())
    assert set(summary["summer_term"]) == {"n1", "n2", "n3"}
    assert all(value > 0 for value in summary["rc_products_s"].values())
