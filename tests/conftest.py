import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))


def _not_utf8(path):
    path.write_bytes(b"\x00\xff")


def _folder(path):
    path.unlink(missing_ok=True)
    path.mkdir()


# a scratch project with the default sizing, where the design command writes its build
@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "sizing/sky130").mkdir(parents=True)
    for sizing in (ROOT / "sizing/sky130").glob("*.toml"):
        (tmp_path / "sizing/sky130" / sizing.name).write_text(sizing.read_text())
    (tmp_path / "specs").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


# a file that can't be read, and the problem every reader must name
@pytest.fixture(params=[(_not_utf8, "not UTF-8 text"), (_folder, "is a folder, not a file")],
                ids=["not-utf8", "folder"])
def unreadable(request):
    return request.param
