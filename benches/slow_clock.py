#!/usr/bin/env python3
# ==========================================================================
# slow_clock.py    the same conversions at 6 MHz and at a slow clock
# ==========================================================================
"""Run from the project root by signoff, with the SIGNOFF_ variables set."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from sarmeas import clock  # noqa: E402

DECK = ROOT / "benches" / "slow_clock.sp"
LEAVES = {"sar_sampler", "sar_cdac", "sar_driver", "sar_park", "sar_comparator"}
CONVERSIONS = 3

# The stimulus sets the slow clock. The 6 MHz run sets the fixture's own
# period again after it, and every stimulus time follows.
CLOCKS = {"fast": ".param clock_period = 166.67n", "slow": None}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def deck(folder, period_line):
    """The bench deck on the corner's header and netlist, in a folder of its own.

    Leaf cells come from the netlist, so their includes are dropped, and the
    controller's d_cosim file is copied with the project root for $ROOT.
    """
    lines = DECK.read_text().splitlines()
    text = [lines[0], f".include {setting('HEADER')}", f".include {setting('NETLIST')}"]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            path = (DECK.parent / found.group(1)).resolve()
            if path.parent.name == "analog" and path.stem in LEAVES:
                continue
            if path.name == "sar_ctrl_cosim.spice":
                copy = folder / path.name
                copy.write_text(path.read_text().replace("$ROOT", str(ROOT)))
                path = copy
            line = f".include {path}"
        if line.strip().lower() == ".control" and period_line:
            text.append(period_line)
        text.append(line)
    return "\n".join(text) + "\n"


def run(name, period_line):
    folder = pathlib.Path(setting("DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "slow_clock.sp").write_text(deck(folder, period_line))
    with open(folder / "slow_clock.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "slow_clock.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {folder}/slow_clock.log")
    for line in (folder / "slow_clock.log").read_text().splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    return folder / "slow_clock.txt"


def main():
    try:
        tables = {name: run(name, line) for name, line in CLOCKS.items()}
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return clock.main(["--fast", str(tables["fast"]), "--slow", str(tables["slow"]),
                       "--conversions", str(CONVERSIONS)])


if __name__ == "__main__":
    sys.exit(main())
