#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and process ranges."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
DRAWN = ("stage1", "stage2", "booster", "levelshift")

# CROSSINGS
# name, transistors, supply, temperature, resistors and capacitors
CROSSINGS = [
    ("slow_cold", "ss", 1.14, -20, "typ"),
    ("fast_hot_low", "ff", 1.14, 85, "bcs"),
    ("slow_bcs", "ss", 1.14, -20, "bcs"),
    ("fast_wcs", "ff", 1.26, 85, "wcs"),
]


def header(process, vdd, temp, passives):
    models = MODELS / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def netlists():
    """Drawn blocks from their extracted netlists, the others from their schematics."""
    paths = []
    for path in sorted((ROOT / "cells").glob("*.sp")):
        if path.stem == "pump":
            continue
        if path.stem in DRAWN:
            path = ROOT / "build" / "extracted" / f"{path.stem}.spice"
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing; make crossings extracts it")
        paths.append(path)
    return paths


def deck(bench, crossing, cells):
    _, process, vdd, temp, passives = crossing
    lines = bench.read_text().splitlines()
    includes = [f".include {path}" for path in cells]
    return "\n".join([lines[0], header(process, vdd, temp, passives)] + includes + lines[1:]) + "\n"


def run(folder, bench, crossing, cells):
    name = f"{bench.stem}_{crossing[0]}"
    path = folder / f"{name}.sp"
    path.write_text(deck(bench, crossing, cells))
    (folder / ".spiceinit").write_text((MODELS / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or "Timestep too small" in log or "aborted" in log
    return bench.stem, crossing[0], failed, FIGURE.findall(log)


def main(argv):
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    benches = [Path(name) for name in argv[1:]] or sorted((ROOT / "benches" / "blocks").glob("*.sp"))
    cells = netlists()
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "2"))) as pool:
        results = list(pool.map(lambda job: run(folder, *job, cells), jobs))
    failures = 0
    for block, crossing, failed, figures in results:
        if failed or not figures:
            failures += 1
            print(f"{block} {crossing}: the run failed, see build/crossings/{block}_{crossing}.log")
            continue
        print(f"{block} {crossing}: " + ", ".join(f"{name} = {float(value):.4g}" for name, value in figures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
