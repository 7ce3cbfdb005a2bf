#!/usr/bin/env python3
"""trugate_ctrl logic bench runner"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/trugate_ctrl_tb.sv", "rtl/trugate_ctrl.sv"]
IMAGE = Path("build/logic/trugate_ctrl_tb.vvp")
FIGURES = ("failures", "unknown_outputs", "calibration_clocks")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def parse_figures(text):
    """Return the bench's figures from its output, or raise BenchError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return found


def run(command):
    print("$ " + " ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def main():
    # check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 2

    # compile the bench
    (ROOT / IMAGE).parent.mkdir(parents=True, exist_ok=True)
    build = run(["iverilog", "-g2012", "-o", str(IMAGE), *SOURCES])
    sys.stdout.write(build.stdout)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        print(f"error: iverilog exited with {build.returncode}", file=sys.stderr)
        return 2

    # run it, echoing progress but not the figure lines
    command = ["vvp", "-n", str(IMAGE)]
    print("$ " + " ".join(command), flush=True)
    output = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, text=True) as bench:
        for line in bench.stdout:
            output.append(line)
            match = FIGURE_LINE.match(line)
            if not (match and match.group(1) in FIGURES):
                print("  " + line.rstrip(), flush=True)
    if bench.returncode != 0:
        print(f"error: vvp exited with {bench.returncode}", file=sys.stderr)
        return 2

    # report the figures
    try:
        figures = parse_figures("".join(output))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
