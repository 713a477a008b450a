import tomllib
from pathlib import Path

import pytest

from loopsizer import crossings

ROWS = ["opamp_gain", "opamp_ugf"]
HEADER = "row,where,value,unit,netlist\n"
# two op-amps, for the reader's error cases
TWO = ("opamp", "summer")


@pytest.fixture(autouse=True)
def at_root(monkeypatch, request):
    monkeypatch.chdir(request.config.rootpath)


def values(lines):
    return HEADER + "".join(f"{row},{where},{value},dB,layout\n" for row, where, value in lines)


def test_names():
    assert crossings.name("ff", 1.98, -40, "high") == "ff_1v98_m40_high"
    assert crossings.name("tt", 1.8, 27, "typical") == "tt"
    assert crossings.name("tt", 1.8, 27, "low") == "tt_1v80_27_low"
    assert crossings.name("ss", 1.62, 125, "low") == "ss_1v62_125_low"


def test_every_crossing_once():
    names = [crossings.name(*crossing) for crossing in crossings.crossings()]
    assert len(names) == 81 == len(set(names))


def test_locked_opamp_rows_leave_out_mismatch():
    rows = crossings.opamp_rows()
    assert sorted(row["name"] for row in rows) == ["opamp_gain", "opamp_phase_margin", "opamp_ugf"]


def test_limits_round_trip():
    rows = crossings.opamp_rows()
    chosen = [("ff", 1.98, -40, "high"), ("tt", 1.8, 27, "typical"), ("ss", 1.62, 125, "typical")]
    data = tomllib.loads(crossings.limits_text(chosen, rows, "test"))
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert list(corners) == ["tt", "ff_1v98_m40_high", "ss_1v62_125_typical"]
    assert corners["ff_1v98_m40_high"]["res"] == "high" == corners["ff_1v98_m40_high"]["cap"]
    assert "res" not in corners["ss_1v62_125_typical"]
    assert [(row["name"], row["min"]) for row in data["spec"]] == [(row["name"], row["min"]) for row in rows]


def test_committed_ci_limits_follow_the_lock():
    locked = {row["name"]: row for row in crossings.opamp_rows()}
    committed = tomllib.loads(open("signoff/opamp_crossings.limits.toml").read())
    assert {row["name"] for row in committed["spec"]} == set(locked)
    for row in committed["spec"]:
        assert row["figure"] == locked[row["name"]]["figure"]
        assert row.get("min") == locked[row["name"]].get("min")
        assert row.get("max") == locked[row["name"]].get("max")
    names = [corner["name"] for corner in committed["corner"]]
    assert crossings.name(*crossings.FIRST_MISS) in names


def test_read_values():
    text = values([("opamp_gain", "a", 60.1), ("opamp_gain", "a", 57), ("opamp_gain", "a", 55),
                   ("opamp_ugf", "a", 40), ("opamp_ugf", "a", 45), ("opamp_ugf", "a", 70),
                   ("opamp_gain", "b", 59), ("opamp_gain", "b", 56), ("opamp_gain", "b", 58),
                   ("opamp_ugf", "b", 35.5), ("opamp_ugf", "b", 44), ("opamp_ugf", "b", 61), ("other", "c", 1)])
    assert crossings.read_values(text, ROWS, ["a", "b"]) == {
        "opamp": {"a": {"opamp_gain": 60.1, "opamp_ugf": 40.0}, "b": {"opamp_gain": 59.0, "opamp_ugf": 35.5}},
        "opamp2": {"a": {"opamp_gain": 57.0, "opamp_ugf": 45.0}, "b": {"opamp_gain": 56.0, "opamp_ugf": 44.0}},
        "summer": {"a": {"opamp_gain": 55.0, "opamp_ugf": 70.0}, "b": {"opamp_gain": 58.0, "opamp_ugf": 61.0}}}


# each row of every op-amp once at corner a, in the bench's order
EVERY = [("opamp_gain", "a", 60), ("opamp_gain", "a", 57), ("opamp_gain", "a", 55),
         ("opamp_ugf", "a", 40), ("opamp_ugf", "a", 45), ("opamp_ugf", "a", 70)]
SUPPLIES = {"opamp_idd": "opamp", "opamp2_idd": "opamp2", "summer_idd": "summer"}


def test_read_values_gives_a_supply_row_to_its_op_amp():
    text = values(EVERY + [("opamp_idd", "a", 83), ("opamp2_idd", "a", 87), ("summer_idd", "a", 91)])
    table = crossings.read_values(text, ROWS, ["a"], crossings.OPAMPS, SUPPLIES)
    assert table["opamp"]["a"]["opamp_idd"] == 83.0 and "summer_idd" not in table["opamp"]["a"]
    assert table["opamp2"]["a"]["opamp2_idd"] == 87.0 and "opamp_idd" not in table["opamp2"]["a"]
    assert table["summer"]["a"]["summer_idd"] == 91.0 and "opamp_idd" not in table["summer"]["a"]


@pytest.mark.parametrize("lines, problem", [
    ([("opamp_idd", "a", 83), ("opamp2_idd", "a", 87)], "no summer_idd at a"),
    ([("opamp_idd", "a", 83), ("opamp_idd", "a", 84), ("opamp2_idd", "a", 87), ("summer_idd", "a", 91)],
     "opamp_idd at a printed 2 times"),
])
def test_read_values_refuses_a_supply_row_not_printed_once(lines, problem):
    with pytest.raises(crossings.CrossingError, match=problem):
        crossings.read_values(values(EVERY + lines), ROWS, ["a"], crossings.OPAMPS, SUPPLIES)


def test_read_values_refuses_a_row_of_no_op_amp():
    with pytest.raises(crossings.CrossingError, match="not among"):
        crossings.read_values(values([]), ROWS, ["a"], crossings.OPAMPS, {"x_idd": "x"})


def test_one_op_amp_reads_each_row_once():
    text = values([("opamp_gain", "a", 60), ("opamp_ugf", "a", 40)])
    assert crossings.read_values(text, ROWS, ["a"], ("opamp",)) == {"opamp": {"a": {"opamp_gain": 60.0, "opamp_ugf": 40.0}}}


def test_op_amps_in_bench_order():
    assert crossings.OPAMPS == ("opamp", "opamp2", "summer")
    deck = Path(crossings.render.read_toml(crossings.PROJECT, crossings.CrossingError)["bench"][0]["deck"])
    instances = [line.split()[-1] for line in deck.read_text().splitlines() if line[:1].lower() == "x"]
    assert tuple(instances) == crossings.OPAMPS


def test_every_op_amp_is_a_cell_of_the_configurations():
    for path in (crossings.PROJECT, "signoff/opamp_crossings.toml"):
        data = tomllib.loads(Path(path).read_text())
        assert set(crossings.OPAMPS) <= set(data["library"]["cells"]) == {cell["name"] for cell in data["cell"]}


def test_sweep_has_every_op_amp_and_its_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SWEEP", (tmp_path / "opamp_sweep.toml").as_posix())
    config, limits = crossings.write_sweep(crossings.opamp_rows())
    cells = tomllib.loads(config.read_text())["library"]["cells"]
    assert set(crossings.OPAMPS) <= set(cells)
    rows = {row["name"]: row for row in tomllib.loads(limits.read_text())["spec"]}
    for opamp in crossings.OPAMPS:
        assert rows[f"{opamp}_idd"]["figure"] == f"opamp_ac.{opamp}_idd_ua" and rows[f"{opamp}_idd"]["stretch"]


@pytest.mark.parametrize("text, problem", [
    (values([("opamp_gain", "a", 60)]), "no opamp_ugf at a"),
    (values([("opamp_gain", "a", 60), ("opamp_ugf", "a", "6x0")]), "not a number"),
    (values([("opamp_gain", "a", 60), ("opamp_ugf", "a", "nan")]), "not finite"),
    (values([("opamp_gain", "a", 60), ("opamp_gain", "a", 61), ("opamp_gain", "a", 62),
             ("opamp_ugf", "a", 40), ("opamp_ugf", "a", 41)]), "opamp_gain at a printed 3 times"),
    (values([("opamp_gain", "a", 60), ("opamp_ugf", "a", 40), ("opamp_ugf", "z", 40)]), "unknown corner"),
    (values([("opamp_gain", "a", 60), ("opamp_gain", "a", 61), ("opamp_ugf", "a", 40)]),
     "opamp_ugf at a printed once, expected 2 times for 2 op-amps"),
    (values([("opamp_gain", "a", 60), ("opamp_gain", "a", "--"), ("opamp_ugf", "a", 40),
             ("opamp_ugf", "a", 41)]), "not a number"),
    (values([("opamp_gain", "a", 60), ("opamp_gain", "a", ""), ("opamp_ugf", "a", 40),
             ("opamp_ugf", "a", 41)]), "not a number"),
    ("row,where,value\nopamp_gain,a\n", "not a number"),
    ("figure;corner\n", "columns"),
    ("", "columns"),
])
def test_read_values_refuses(text, problem):
    with pytest.raises(crossings.CrossingError, match=problem):
        crossings.read_values(text, ROWS, ["a"], TWO)


def test_read_values_wants_each_row_once_for_every_op_amp_of_the_bench():
    with pytest.raises(crossings.CrossingError, match="opamp_ugf at a printed 4 times, expected 3 times for 3 op-amps"):
        crossings.read_values(values(EVERY + [("opamp_ugf", "a", 43)]), ROWS, ["a"])
    with pytest.raises(crossings.CrossingError, match="opamp_gain at a printed 2 times, expected 3 times"):
        crossings.read_values(values(EVERY[1:]), ROWS, ["a"])


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_worst_in_both_orders(order):
    figures = {"a": {"opamp_ugf": 33.0}, "b": {"opamp_ugf": 41.0}}
    table = {corner: figures[corner] for corner in order}
    assert crossings.worst(table, "opamp_ugf", "min") == ("a", 33.0)
    assert crossings.worst(table, "opamp_ugf", "max") == ("b", 41.0)


def test_worst_refuses_nothing_and_a_bad_sense():
    with pytest.raises(crossings.CrossingError):
        crossings.worst({}, "opamp_ugf", "min")
    with pytest.raises(crossings.CrossingError):
        crossings.worst({"a": {"opamp_ugf": 1.0}}, "opamp_ugf", "least")


@pytest.mark.parametrize("value, row, expected", [
    (50.0, {"min": 50}, True), (49.99, {"min": 50}, False),
    (600.0, {"max": 600}, True), (600.01, {"max": 600}, False),
])
def test_met_just_past_each_limit(value, row, expected):
    assert crossings.met(value, row) is expected


@pytest.mark.parametrize("order", [["opamp", "summer"], ["summer", "opamp"]])
def test_worst_over_both_op_amps_in_both_orders(order):
    figures = {"opamp": {"a": {"opamp_ugf": 33.0}, "b": {"opamp_ugf": 41.0}},
               "summer": {"a": {"opamp_ugf": 52.0}, "b": {"opamp_ugf": 32.5}}}
    tables = {opamp: figures[opamp] for opamp in order}
    assert crossings.worst_over(tables, "opamp_ugf", "min") == ("summer", "b", 32.5)
    assert crossings.worst_over(tables, "opamp_ugf", "max") == ("summer", "a", 52.0)


def test_worst_over_refuses_no_op_amps_and_a_bad_sense():
    with pytest.raises(crossings.CrossingError):
        crossings.worst_over({}, "opamp_ugf", "min")
    with pytest.raises(crossings.CrossingError):
        crossings.worst_over({"opamp": {"a": {"opamp_ugf": 1.0}}}, "opamp_ugf", "least")


def test_worst_set_keeps_the_first_miss_and_each_worst():
    rows = [{"name": "opamp_gain", "min": 50}, {"name": "opamp_ugf", "min": 32}]
    opamp = {"ff_1v98_m40_high": {"opamp_gain": 62, "opamp_ugf": 80},
             "ss_1v62_125_low": {"opamp_gain": 58, "opamp_ugf": 34},
             "tt_1v62_125_low": {"opamp_gain": 57, "opamp_ugf": 36}}
    summer = {"ff_1v98_m40_high": {"opamp_gain": 61, "opamp_ugf": 90},
              "ss_1v62_125_low": {"opamp_gain": 59, "opamp_ugf": 60},
              "tt_1v62_125_low": {"opamp_gain": 60, "opamp_ugf": 58}}
    assert crossings.worst_set({"opamp": opamp}, rows) == [
        "ff_1v98_m40_high", "tt_1v62_125_low", "ss_1v62_125_low"]
    assert crossings.worst_set({"opamp": opamp, "summer": summer}, rows) == [
        "ff_1v98_m40_high", "tt_1v62_125_low", "ss_1v62_125_low"]
    summer["ff_1v98_m40_high"]["opamp_ugf"] = 33
    summer["tt_1v62_125_low"]["opamp_gain"] = 62
    assert crossings.worst_set({"summer": summer, "opamp": opamp}, rows) == [
        "ff_1v98_m40_high", "ss_1v62_125_low", "tt_1v62_125_low"]


def test_report_names_the_worst_and_the_misses():
    rows = [{"name": "opamp_gain", "min": 50, "unit": "dB"}, {"name": "opamp_ugf", "min": 32, "unit": "MHz"}]
    opamp = {"tt": {"opamp_gain": 60.0, "opamp_ugf": 50.0, "opamp_idd": 83.0},
             "ss_1v62_125_low": {"opamp_gain": 58.0, "opamp_ugf": 31.9, "opamp_idd": 82.0}}
    summer = {"tt": {"opamp_gain": 57.0, "opamp_ugf": 70.0, "summer_idd": 90.0},
              "ss_1v62_125_low": {"opamp_gain": 59.0, "opamp_ugf": 45.0, "summer_idd": 91.5}}
    text = crossings.report({"opamp": opamp, "summer": summer}, rows, "signoff sim x", 10, "abc")
    assert "| opamp_gain | at least 50 dB | 57.00 | summer | tt | met |" in text
    assert "| opamp_ugf | at least 32 MHz | 31.90 | opamp | ss_1v62_125_low | missed |" in text
    assert "| opamp | opamp_gain | at least 50 dB | 58.00 | ss_1v62_125_low | met |" in text
    assert "| summer | opamp_ugf | at least 32 MHz | 45.00 | ss_1v62_125_low | met |" in text
    assert "82.0 to 83.0 uA (opamp_idd)" in text
    assert "90.0 to 91.5 uA (summer_idd)" in text
    assert "| ss_1v62_125_low | 59.00 | 45.00 | 91.50 |" in text


def test_report_lists_every_op_amp():
    rows = [{"name": "opamp_ugf", "min": 32, "unit": "MHz"}]
    tables = {opamp: {"tt": {"opamp_ugf": 40.0 + index, f"{opamp}_idd": 80.0 + index}}
              for index, opamp in enumerate(crossings.OPAMPS)}
    text = crossings.report(tables, rows, "signoff sim x", 10, "abc")
    assert ("the first integrator's op-amp (opamp), the second integrator's op-amp (opamp2) "
            "and the summer op-amp (summer), 1 crossings") in text
    assert "| opamp_ugf | at least 32 MHz | 40.00 | opamp | tt | met |" in text
    assert "| opamp2 | opamp_ugf | at least 32 MHz | 41.00 | tt | met |" in text
    assert "81.0 to 81.0 uA (opamp2_idd) and the summer op-amp 82.0 to 82.0 uA (summer_idd)" in text
