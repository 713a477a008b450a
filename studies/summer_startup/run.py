#!/usr/bin/env python3
"""Runs every summer start-up deck under build/studies/summer_startup/, then writes results.txt."""

import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import analyse  # noqa: E402
import decks  # noqa: E402

WORKERS = 2


def simulate(name):
    start = time.monotonic()
    with open(decks.BUILD / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=decks.BUILD, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0 or not (decks.BUILD / f"{name}.dat").is_file():
        raise RuntimeError(f"ngspice failed on {name}, see {decks.BUILD / name}.log")
    print(f"{name:20s} {elapsed:7.1f} s", flush=True)
    return name, elapsed


def main():
    names = decks.write_all()

    # longest runs first, so the short ones fill in beside them
    names.sort(key=lambda name: not name.startswith("stress"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        timing = dict(pool.map(simulate, names))

    (decks.BUILD / "runs.txt").write_text("".join(f"{name} {timing[name]:.1f}\n" for name in names))
    analyse.main()


if __name__ == "__main__":
    main()
