"""Batch ngspice runs of the project's own decks, with the kit's models for a corner."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 125},
}


class SimulationError(Exception):
    """ngspice failed, or is missing."""


def kit_root():
    """The SKY130 kit under PDK_ROOT; there is no default, so a missing kit fails."""
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def models():
    library = kit_root() / "libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no SKY130 model library at {library}")
    return library


def run(deck, corner, includes, files=()):
    """Run a deck at a corner; returns (stdout, {name: text}) for the files asked for."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    point = CORNERS[corner]
    title, _, body = Path(deck).read_text().partition("\n")
    header = [f".lib {models()} {point['process']}", f".temp {point['temp']}",
              f".param vdd={point['vdd']}"]
    header += [f".include {Path(path).resolve()}" for path in includes]

    with tempfile.TemporaryDirectory(prefix="loopsizer-") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text("\n".join([title, *header, body]))
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode != 0 or "Fatal" in output or "Error" in output:
            raise SimulationError(f"ngspice failed on {deck} at {corner}:\n{output[-3000:]}")
        texts = {}
        for name in files:
            target = Path(folder) / name
            if not target.is_file():
                raise SimulationError(f"{deck} wrote no {name}")
            texts[name] = target.read_text()
    return output, texts
