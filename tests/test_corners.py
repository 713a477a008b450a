from pathlib import Path

import pytest

from loopsizer import corners
from loopsizer.corners import Corner, CornerError

ROOT = Path(__file__).resolve().parents[1]

TYPICAL = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
COLD = '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n\n'
HOT = '[[corner]]\nname = "ff_hot"\nprocess = "ff"\nvdd = 1.98\ntemp = 125\n\n'


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_both_kits_limits_in_order():
    for kit in ("sky130", "sg13g2"):
        found = corners.read(corners.limits_path(kit, ROOT))
        assert [corner.name for corner in found] == ["tt", "ss_cold", "ff_hot"]
        assert corners.hottest(found).temp == 125.0
    sky130 = corners.read(corners.limits_path("sky130", ROOT))
    assert sky130[1] == Corner("ss_cold", "ss", 1.62, -40.0)


@pytest.mark.parametrize("order", [1, -1], ids=["cold-first", "hot-first"])
def test_extremes_in_either_order(tmp_path, order):
    parts = [TYPICAL, COLD, HOT][::order]
    found = corners.extremes(corners.read(write(tmp_path, "".join(parts))))
    assert (found["tt"].name, found["ss"].name, found["ff"].name) == ("tt", "ss_cold", "ff_hot")


@pytest.mark.parametrize("text, key", [
    ('kind = "analog"\n', "corner"),
    ('[[corner]]\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n', "corner[0].name"),
    ('[[corner]]\nname = "t.t"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n', "corner[0].name"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.8"\ntemp = 27\n', "corner[0].vdd"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.0\ntemp = 27\n', "corner[0].vdd"),
    ('[[corner]]\nname = "tt"\nprocess = "typical"\nvdd = 1.8\ntemp = 27\n', "corner[0].process"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "corner[0].temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = nan\n', "corner[0].temp"),
    (TYPICAL + TYPICAL, "corner"),
])
def test_garbled_corner_names_its_key(tmp_path, text, key):
    with pytest.raises(CornerError) as caught:
        corners.read(write(tmp_path, text))
    assert caught.value.key == key


def test_least_positive_supply_passes(tmp_path):
    found = corners.read(write(tmp_path, TYPICAL.replace("1.8", "1e-9")))
    assert found[0].vdd == 1e-9


def test_missing_and_unparsable_files_fail(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        corners.read(tmp_path / "absent.toml")
    with pytest.raises(CornerError, match="is not TOML"):
        corners.read(write(tmp_path, "[[corner]\n"))
    (tmp_path / "binary.toml").write_bytes(b"\x00\xff")
    with pytest.raises(CornerError, match="UTF-8"):
        corners.read(tmp_path / "binary.toml")


@pytest.mark.parametrize("text, message", [
    (TYPICAL + COLD, "not unique"),
    (TYPICAL.replace('"tt"\nvdd', '"ss"\nvdd') + COLD + HOT, "one tt corner"),
    (TYPICAL + COLD.replace('"ss"', '"ff"') + HOT.replace('"ff"\n', '"ss"\n'), "expected ss coldest"),
])
def test_extremes_that_do_not_fit(tmp_path, text, message):
    with pytest.raises(CornerError, match=message):
        corners.extremes(corners.read(write(tmp_path, text)))
