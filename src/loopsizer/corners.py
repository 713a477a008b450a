"""The [[corner]] tables of a specification's limits file, the one reader that every step uses."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from loopsizer.errors import KeyedError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(KeyedError):
    """A limits file whose corners can't be used; the message names the key."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def limits_path(kit, root=Path(".")):
    """The locked limits file of a kit's modulator."""
    return Path(root) / "signoff" / f"ctdsm_{kit}.limits.toml"


def load(path):
    """A limits file parsed as TOML; a missing or garbled file is keyed by its path."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CornerError(str(path), "no such file") from None
    except (UnicodeDecodeError, IsADirectoryError):
        raise CornerError(str(path), "is not a UTF-8 text file") from None
    except tomllib.TOMLDecodeError as problem:
        raise CornerError(str(path), f"is not TOML ({problem})") from None


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(key, f"{value!r} is not a finite number")
    return float(value)


def from_limits(data):
    """Every [[corner]] of parsed limits, in order, each with its name, process, vdd and temperature."""
    tables = data.get("corner") if isinstance(data, dict) else None
    if not isinstance(tables, list) or not tables:
        raise CornerError("corner", "no [[corner]] tables")
    corners = []
    for index, table in enumerate(tables):
        key = f"corner[{index}]"
        if not isinstance(table, dict) or not isinstance(table.get("name"), str) or not table["name"]:
            raise CornerError(f"{key}.name", "missing")
        if "." in table["name"]:
            raise CornerError(f"{key}.name", f"{table['name']!r} is not a plain name")
        vdd = _number(f"{key}.vdd", table.get("vdd"))
        if vdd <= 0:
            raise CornerError(f"{key}.vdd", f"{vdd:g} is not positive")
        if table.get("process") not in PROCESSES:
            raise CornerError(f"{key}.process", f"{table.get('process')!r} is not a process corner")
        temp = _number(f"{key}.temp", table.get("temp"))
        corners.append(Corner(table["name"], table["process"], vdd, temp))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError("corner", f"repeated names in {names}")
    return tuple(corners)


def read(path):
    """The corners of a limits file."""
    return from_limits(load(path))


def typical(corners):
    """The one tt corner."""
    found = [corner for corner in corners if corner.process == "tt"]
    if len(found) != 1:
        raise CornerError("corner", f"expected one tt corner, found {len(found)}")
    return found[0]


def extremes(corners):
    """{process: corner} of tt, the coldest (an ss corner) and the hottest (an ff corner)."""
    middle = typical(corners)
    temperatures = sorted(corner.temp for corner in corners)
    if len(temperatures) < 3 or temperatures[0] == temperatures[1] or temperatures[-1] == temperatures[-2]:
        raise CornerError("corner", "the coldest and hottest corners are not unique")
    cold = min(corners, key=lambda corner: corner.temp)
    hot = max(corners, key=lambda corner: corner.temp)
    if (cold.process, hot.process) != ("ss", "ff"):
        raise CornerError("corner", f"expected ss coldest and ff hottest, found {cold.process} and {hot.process}")
    return {"tt": middle, "ss": cold, "ff": hot}


def hottest(corners):
    """The corner at the highest temperature, which sets the thermal noise."""
    return extremes(corners)["ff"]
