"""Device ratings of the mux over the stress bench: every device against its gate and drain ratings,
and every junction against 0.3 V of forward bias."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = "benches/stress.sp"
COSIM = ROOT / "spice/trugate_ctrl_cosim.spice"
IMAGE = ROOT / "build/cosim/trugate_ctrl.vvp"
STOP = "82u"
# The truncation error sets the step at the edges; at tt, 50 ns gave the margins of a 5 ns max step within 3 mV
MAX_STEP = "50n"
# Tops of the IP that a bench may place; the logic's cells beside them are the bench's model of the logic
TOPS = ("trugate_mux", "trugate_one", "trugate_two")

# Ratings by device family, in V. The 1.8 V devices are held at the top of the VDDL range, 1.98 V, because
# the specification runs the logic and the kit's cells there.
RATINGS = {
    "g5v0d10v5": {"gs": 5.5, "ds": 10.5, "gd": 10.5},
    "01v8": {"gs": 1.98, "ds": 1.98, "gd": 1.98, "gb": 1.98, "db": 1.98, "sb": 1.98},
}
FORWARD_LIMIT = 0.3


class StressError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and .control blocks dropped."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", raw).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """{name: (ports, [(instance, nodes, model)])} from SPICE texts."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif first == ".ends":
                current = None
            elif current and first[0] == "x":
                plain = [word.lower() for word in words[1:] if "=" not in word]
                found[current][1].append((first, plain[:-1], plain[-1]))
    return found


def top_instances(text):
    """(instance, nodes, model) of each instance outside any subcircuit."""
    found, depth = [], 0
    for words in (line.split() for line in logical_lines(text)):
        first = words[0].lower()
        depth += (first == ".subckt") - (first == ".ends")
        if depth == 0 and first[0] == "x" and "=" not in words[-1]:
            found.append((first, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def devices(subcircuits, instances, prefix="", mapping=None):
    """(path, model, {terminal: node}) of every kit MOS under the instances, with ngspice's node names."""
    mapping = mapping or {}
    for name, nodes, model in instances:
        path = prefix + name
        if model.startswith("sky130_fd_pr__") and ("fet" in model):
            named = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            yield path, model, dict(zip("dgsb", named))
        elif model in subcircuits:
            ports, inside = subcircuits[model]
            if len(ports) != len(nodes):
                raise StressError(f"{path} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
            here = {port: mapping.get(node, node if node in ("0", "gnd") else prefix + node) for port, node in zip(ports, nodes)}
            yield from devices(subcircuits, inside, path + ".", here)
        elif not model.startswith("sky130_fd_pr__"):
            raise StressError(f"{path} uses {model}, which no file defines")


def read_raw(path):
    """(names, array of points by variables) of an ngspice binary raw file of real data."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"can't read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    except TypeError:
        raise StressError(f"{path} has no variable or point count") from None
    if "complex" in re.search(r"Flags:\s*(.*)", header)[1]:
        raise StressError(f"{path} holds complex data")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
    if len(names) != count:
        raise StressError(f"{path} lists {len(names)} of {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + 8)
    if data.size != count * points:
        raise StressError(f"{path} holds {data.size} values for {count} variables at {points} points")
    return names, data.reshape(points, count)


def family(model):
    for name in RATINGS:
        if name in model:
            return name
    raise StressError(f"no rating is known for {model}")


def checks(model, nodes):
    """(name, terminals, limit, kind) for each rating of the device. A pair is held in magnitude against
    its limit; a junction, given as (p side, n side), against forward bias."""
    limits = RATINGS[family(model)]
    pairs = {"gs": ("g", "s"), "ds": ("d", "s"), "gd": ("g", "d"), "gb": ("g", "b"), "db": ("d", "b"), "sb": ("s", "b")}
    found = [(key, pairs[key], limit, "pair") for key, limit in limits.items()]
    # Junctions: the body is p-type for an nfet and n-type for a pfet, which sits in an n-well over the substrate
    for terminal in "ds":
        found.append((f"{terminal} junction", ("b", terminal) if "nfet" in model else (terminal, "b"), FORWARD_LIMIT, "junction"))
    if "pfet" in model:
        found.append(("n-well", ("0", "b"), FORWARD_LIMIT, "junction"))
    return found


def margins(listed, trace):
    """Least margin of each device over the run, with the rating that sets it. trace(node) gives a node's voltages."""
    result = []
    for path, model, nodes in listed:
        result.append((path, model, *least_margin(model, nodes, trace)))
    return result


def least_margin(model, nodes, trace):
    """(margin, rating) of the rating that the device comes closest to breaking. The pair ratings take
    the source as the terminal that acts as one at each instant (the lower one of an nfet, the higher one
    of a pfet), because every device here is symmetric and an extraction names its terminals by position."""
    voltages = {terminal: trace(node) for terminal, node in nodes.items()}
    first_side, second_side = voltages["d"], voltages["s"]
    pick = np.minimum if "nfet" in model else np.maximum
    other = np.maximum if "nfet" in model else np.minimum
    acting = dict(voltages, s=pick(first_side, second_side), d=other(first_side, second_side))
    least = None
    for name, (first, second), limit, kind in checks(model, nodes):
        source = acting if kind == "pair" else voltages
        a = source[first] if first in source else trace(first)
        b = source[second] if second in source else trace(second)
        worst = float(np.max(np.abs(a - b))) if kind == "pair" else float(np.max(a - b))
        if least is None or limit - worst < least[0]:
            least = (limit - worst, name)
    return least


def inline(path, found):
    """The file's text with every project .include read in, and the names of the files read in found.
    The logic's wrapper is read with its image linked into the run folder, because ngspice lowers the case
    of the path in sim_args."""
    text = path.read_text()
    if path.resolve() == COSIM.resolve():
        text = text.replace("$ROOT/build/cosim/trugate_ctrl.vvp", "./cosim.vvp")
    found.append(path.resolve())

    def read_in(match):
        return inline((path.parent / match[1]).resolve(), found)

    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", read_in, text)


def without_subcircuits(text, names):
    """The text with every .subckt block of the given names removed."""
    kept, skipping = [], False
    for line in text.split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and first == ".ends":
            skipping = False
    return "\n".join(kept)


def rated_instances(body):
    """The bench's top-level instances of the IP, whose devices are rated."""
    found = [one for one in top_instances(body) if one[2] in TOPS]
    if not found:
        raise StressError(f"the bench places none of {', '.join(TOPS)}")
    return found


def corner_params(header_text):
    """The header's .param lines, to be stated again after the stimulus: a .param line in the stimulus
    would otherwise set the typical supplies at every corner."""
    found = [line.strip() for line in header_text.splitlines() if line.strip().lower().startswith(".param ")]
    if not any(re.match(r"(?i)\.param\s+vdd\s*=", line) for line in found):
        raise StressError("the header sets no vdd, so the corner's supplies are unknown")
    return found


def build_deck(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not IMAGE.is_file():
        raise StressError("build/cosim/trugate_ctrl.vvp is missing: run make")
    image = folder / "cosim.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(IMAGE)
    read = []
    body = inline(ROOT / STIMULUS, read).split("\n", 1)[1]

    # Drop the bench's own copies of the cells that signoff supplies, the drawn channel's extraction among
    # them, so that the deck and the rating checks both see signoff's netlist
    supplied = read_subcircuits([Path(netlist).read_text()])
    body = without_subcircuits(body, supplied)
    texts = [without_subcircuits(path.read_text(), supplied) for path in read] + [Path(netlist).read_text()]
    listed = list(devices(read_subcircuits(texts), rated_instances(body)))
    if not listed:
        raise StressError("no device was found under the bench's instances")
    nodes = sorted({node for _, _, terminals in listed for node in terminals.values() if node not in ("0", "gnd")})
    restated = corner_params(Path(header).read_text())
    lines = ["* stress bench with rating checks", f".include {header}", f".include {netlist}", body, *restated,
             ".control", "set num_threads=1"]
    lines += ["save " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    lines += ["save cal_done dac0 dac1 dac2 dac3", f"tran 1n {STOP} 0 {MAX_STEP}",
              "meas tran cal_done_s when v(cal_done)=0.8 rise=1"]
    lines += [f"meas tran code_b{bit} find v(dac{bit}) at=64u" for bit in range(4)]
    lines += ["let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)", "print code"]
    # Store the run on a 1 ns grid, in binary, for the rating checks
    lines += ["linearize", "set filetype=binary", "write stress.raw", ".endc", ".end"]
    (folder / "stress_run.sp").write_text("\n".join(lines) + "\n")
    return listed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        listed = build_deck(folder)
        print(f"stress: {len(listed)} devices under check", file=sys.stderr)
        done = subprocess.run(["ngspice", "-b", "stress_run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "stress_run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?m)^(Error|Timestep too small)|doAnalyses: TRAN:", done.stdout + done.stderr):
            raise StressError(f"ngspice failed; see {folder / 'stress_run.log'}")
        if not re.search(r"(?m)^cal_done_s\s*=\s*\d", done.stdout):
            raise StressError("calibration never ended, so the run does not show the calibrated mux")
        code = re.search(r"(?m)^code\s*=\s*(\S+)", done.stdout)
        print(f"stress: calibrated code {float(code[1]):.0f}" if code else "stress: no code was printed", file=sys.stderr)
        names, data = read_raw(folder / "stress.raw")
        column = {name.lower(): index for index, name in enumerate(names)}

        def trace(node):
            if node in ("0", "gnd"):
                return np.zeros(len(data))
            for key in (f"v({node})", node):
                if key in column:
                    return data[:, column[key]]
            raise StressError(f"the run has no voltage of {node}")

        results = margins(listed, trace)
        # The waveforms take some 200 MB a corner and serve nothing else
        (folder / "stress.raw").unlink()
        ranked = sorted(results, key=lambda item: item[2])
        for path, model, margin, rating in ranked[:8]:
            print(f"stress: {path} ({model}) {rating}: margin {margin:.4f} V", file=sys.stderr)
        print(f"rating_margin_v = {ranked[0][2]:.6g}")
    except (StressError, KeyError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
