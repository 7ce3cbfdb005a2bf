"""ngspice runs of the model's block fixtures"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


class SimulationError(Exception):
    """A fixture failed to run, or its output is missing or garbled."""


# ngspice says these when a run went wrong but still exits 0
FAILURE = re.compile(r"(?im)^(error|.*timestep too small|.*doanalyses:|.*simulation\(s\) aborted|.*no such vector"
                     r"|.*source stepping failed|.*transient op started|.*measure .* failed)")

CONTROL_HEAD = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set wr_singlescale", "set wr_vecnames",
                "set numdgt=10"]


def deck(title, header, netlist, circuit, control):
    """The text of one fixture deck."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *circuit, ".control", *CONTROL_HEAD,
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text, timeout=600):
    """Run a deck in folder and return its standard output. Any sign of a failed run raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    bad = FAILURE.search(output)
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}; see {folder / name}.log")
    return done.stdout


def printed(output, name):
    """A value that the deck printed as 'name = number'. A missing or unreadable value raises."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise SimulationError(f"{name} was printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise SimulationError(f"{name} is {found[0]}")
    return value


def table(path):
    """Columns of a wrdata file, by lower-case name, with the bench measurements' own reader."""
    try:
        return measure.load_table(path, rising=False)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise SimulationError(f"no column {name}; there are {', '.join(columns)}") from None
