"""HD3 of R1 on the nonlinear resistor models: ngspice on the drawn resistor, the closed form and the limit check."""

import math
import shutil
from pathlib import Path

import pytest

from loopsizer import linearity

CASES = Path(__file__).parent / "cases/linearity"
SKY130_VDD = 1.8
SG13G2_VDD = 1.2

# the design review's figures for 50 kOhm of 0p35 at -3 dBFS, and how closely we reproduce them
STRIP_DBC = -62.0
STRIP_COLD_DBC = -61.4
FOUR_SEGMENTS_DBC = -65.2
FIGURE_TOLERANCE_DB = 1.0

ESTIMATE_TOLERANCE_DB = 0.05
SG13G2_TOLERANCE_DB = 0.1


def simulated(kit, width, segments, ohms, temp_c, vdd=SKY130_VDD, **options):
    length = linearity.segment_length(kit, width, segments, ohms)
    return linearity.hd3_dbc(kit, width, length, segments, temp_c, vdd, **options)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a file and exits with a code."""
    def install(output, code=0):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{output}'\nexit {code}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{Path(shutil.which('sh')).parent}")
    return install


# the review's figures

@pytest.mark.parametrize("segments, temp_c, figure", [(1, 27.0, STRIP_DBC), (1, -40.0, STRIP_COLD_DBC),
                                                      (4, 27.0, FOUR_SEGMENTS_DBC)],
                         ids=["strip", "strip-cold", "four-segments"])
def test_review_figures_with_no_offset(segments, temp_c, figure):
    hd3 = simulated("sky130", 0.35, segments, 50e3, temp_c, vx_fraction=0.5)
    print(f"{segments} segment(s) at {temp_c:g} C, Vx = vdd/2: {hd3:.2f} dBc")
    assert abs(hd3 - figure) <= FIGURE_TOLERANCE_DB


@pytest.mark.xfail(strict=True, reason="the review's figures hold with Vx = vdd/2; the offset of Vx = 0.6 vdd "
                                       "takes the strip to -64.1 dBc and four segments to -67.2 dBc at 27 C")
@pytest.mark.parametrize("segments, figure", [(1, STRIP_DBC), (4, FOUR_SEGMENTS_DBC)],
                         ids=["strip", "four-segments"])
def test_review_figures_with_the_plan_offset(segments, figure):
    hd3 = simulated("sky130", 0.35, segments, 50e3, 27.0)
    assert abs(hd3 - figure) <= FIGURE_TOLERANCE_DB


# the limit on the drawn resistor

def test_picked_resistor_meets_the_limit_in_simulation():
    assert linearity.least_segments("sky130", 0.69, SKY130_VDD, ohms=200e3) == 1
    for temp_c in linearity.TEMPERATURES_C:
        hd3 = simulated("sky130", 0.69, 1, 200e3, temp_c)
        print(f"200 kOhm of 0p69 as one strip at {temp_c:g} C: {hd3:.2f} dBc")
        assert hd3 <= linearity.LIMIT_DBC


def test_least_segments_meet_and_one_fewer_fails_in_simulation():
    assert linearity.least_segments("sky130", 0.35, SKY130_VDD, ohms=400e3) == 11
    for temp_c in linearity.TEMPERATURES_C:
        assert simulated("sky130", 0.35, 11, 400e3, temp_c) <= linearity.LIMIT_DBC
    assert simulated("sky130", 0.35, 10, 400e3, -40.0) > linearity.LIMIT_DBC


def test_estimate_inside_the_margin_fails():
    temp_c, hd3 = linearity.worst("sky130", 0.35, 11, SKY130_VDD, ohms=385e3)
    assert linearity.LIMIT_DBC - linearity.ESTIMATE_MARGIN_DB < hd3 <= linearity.LIMIT_DBC
    assert not linearity.meets("sky130", 0.35, 11, SKY130_VDD, ohms=385e3)


def test_no_segment_count_of_the_narrowest_strip_meets_at_200_kohm():
    assert linearity.least_segments("sky130", 0.35, SKY130_VDD, ohms=200e3) is None


# the closed form against ngspice

@pytest.mark.parametrize("width, segments, ohms, temp_c", [(0.35, 4, 50e3, -40.0), (0.69, 3, 100e3, 125.0)],
                         ids=["0p35", "0p69"])
def test_estimate_against_simulation(width, segments, ohms, temp_c):
    estimate = linearity.hd3_estimate("sky130", width, segments, temp_c, SKY130_VDD, ohms=ohms)
    hd3 = simulated("sky130", width, segments, ohms, temp_c)
    print(f"{width} um, {segments} segments, {ohms:g} ohm at {temp_c:g} C: {hd3:.3f} dBc, estimate {estimate:.3f}")
    assert abs(estimate - hd3) <= ESTIMATE_TOLERANCE_DB < linearity.ESTIMATE_MARGIN_DB


def test_sg13g2_estimate_against_simulation():
    estimate = linearity.hd3_estimate("sg13g2", 0.5, 2, 27.0, SG13G2_VDD, ohms=50e3)
    hd3 = simulated("sg13g2", 0.5, 2, 50e3, 27.0, vdd=SG13G2_VDD)
    print(f"rhigh 0.5 um, 50 kOhm in 2 segments: {hd3:.2f} dBc, estimate {estimate:.2f}")
    assert abs(estimate - hd3) <= SG13G2_TOLERANCE_DB
    assert linearity.least_segments("sg13g2", 0.5, SG13G2_VDD, ohms=50e3) == 1


# the worst of two temperatures, in both orders

@pytest.mark.parametrize("width, ohms, segments, hot_worst", [(0.35, 400e3, 11, False), (0.69, 50e3, 1, True)],
                         ids=["cold-worst", "hot-worst"])
def test_worst_temperature_in_both_orders(width, ohms, segments, hot_worst):
    forward = linearity.worst("sky130", width, segments, SKY130_VDD, (-40.0, 125.0), ohms=ohms)
    backward = linearity.worst("sky130", width, segments, SKY130_VDD, (125.0, -40.0), ohms=ohms)
    cold = linearity.hd3_estimate("sky130", width, segments, -40.0, SKY130_VDD, ohms=ohms)
    hot = linearity.hd3_estimate("sky130", width, segments, 125.0, SKY130_VDD, ohms=ohms)
    assert cold != hot
    assert forward == backward == ((125.0, hot) if hot_worst else (-40.0, cold))


def test_limit_check_in_both_orders():
    for order in ((-40.0, 125.0), (125.0, -40.0)):
        assert linearity.meets("sky130", 0.35, 11, SKY130_VDD, order, ohms=400e3)
        assert not linearity.meets("sky130", 0.35, 10, SKY130_VDD, order, ohms=400e3)
        assert linearity.least_segments("sky130", 0.35, SKY130_VDD, order, ohms=400e3) == 11


def test_worst_of_no_temperature_fails():
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.worst("sky130", 0.69, 1, SKY130_VDD, ())
    assert caught.value.key == "temperatures"


# inputs that must fail

def test_unknown_kit_and_width():
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.hd3_estimate("nokit", 0.35, 1, 27.0, SKY130_VDD)
    assert caught.value.key == "kit"
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.hd3_estimate("sky130", 0.5, 1, 27.0, SKY130_VDD)
    assert caught.value.key == "width"
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.hd3_estimate("sg13g2", 0.4, 1, 27.0, SG13G2_VDD)
    assert caught.value.key == "width"


def test_swing_past_the_contact_knee_fails():
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.hd3_estimate("sky130", 0.35, 1, 27.0, SKY130_VDD, dbfs=6.0)
    assert caught.value.key == "volts"


def test_segments_shorter_than_the_kit_allows_fail():
    most = linearity.most_segments("sky130", 0.35, 50e3)
    linearity.segment_length("sky130", 0.35, most, 50e3)
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.segment_length("sky130", 0.35, most + 1, 50e3)
    assert caught.value.key == "ohms"


@pytest.mark.parametrize("kit, width, vdd", [("sky130", 0.35, SKY130_VDD), ("sg13g2", 0.5, SG13G2_VDD)])
def test_missing_model_file(kit, width, vdd, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(linearity.LinearityError, match="no such file"):
        linearity.hd3_estimate(kit, width, 1, 27.0, vdd)
    with pytest.raises(linearity.LinearityError, match="no such file"):
        linearity.hd3_dbc(kit, width, 10.0, 1, 27.0, vdd)


def test_missing_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.hd3_estimate("sky130", 0.35, 1, 27.0, SKY130_VDD)
    assert caught.value.key == "PDK_ROOT"


def test_model_whose_resistors_are_not_one_chain(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_pr/spice"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "sky130_fd_pr__res_high_po_0p35.model.spice", folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(linearity.LinearityError, match="not one chain"):
        linearity.hd3_estimate("sky130", 0.35, 1, 27.0, SKY130_VDD)


def test_fourier_table_is_read():
    magnitudes = linearity.fourier_magnitudes((CASES / "fourier_good.txt").read_text())
    assert 20 * math.log10(magnitudes[3] / magnitudes[1]) == pytest.approx(20 * math.log10(0.000622636), abs=1e-3)


@pytest.mark.parametrize("case, problem", [("fourier_garbled.txt", "can't read the row"),
                                           ("fourier_no_third.txt", "no harmonic 3")])
def test_garbled_fourier_table_fails(case, problem, fake_ngspice):
    with pytest.raises(linearity.LinearityError, match=problem):
        linearity.fourier_magnitudes((CASES / case).read_text())
    fake_ngspice(CASES / case)
    with pytest.raises(linearity.LinearityError, match=problem):
        linearity.hd3_dbc("sky130", 0.35, 10.0, 1, 27.0, SKY130_VDD)


def test_ngspice_error_fails(fake_ngspice):
    fake_ngspice(CASES / "fourier_good.txt", code=1)
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.hd3_dbc("sky130", 0.35, 10.0, 1, 27.0, SKY130_VDD)
    assert caught.value.key == "ngspice"
