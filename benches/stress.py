"""Device ratings of the whole mux over the stress bench: every device against its gate and drain
ratings, and every junction against 0.3 V of forward bias."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE_FILES = ["spice/trugate_mux.spice", "spice/channel.spice", "spice/analog_switch.spice", "spice/replica.spice",
               "spice/trugate_ctrl_cosim.spice"]
STIMULUS = "benches/stress.sp"
STOP = "82u"

# Ratings by device family: gate to source, drain to source and gate to drain, in V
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
            lines[-1] += " " + line[1:]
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
    return [(words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower())
            for words in (line.split() for line in logical_lines(text))
            if words[0][0].lower() == "x" and "=" not in words[-1]]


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


def family(model):
    for name in RATINGS:
        if name in model:
            return name
    raise StressError(f"no rating is known for {model}")


def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def checks(model, nodes):
    """ngspice expressions whose largest value over time must stay at or below zero."""
    limits = RATINGS[family(model)]
    pairs = {"gs": ("g", "s"), "ds": ("d", "s"), "gd": ("g", "d"), "gb": ("g", "b"), "db": ("d", "b"), "sb": ("s", "b")}
    found = [f"vecmax(abs({voltage(nodes[a])}-{voltage(nodes[b])}))-{limit}" for key, limit in limits.items() for a, b in [pairs[key]]]
    # Junctions: the body is p-type for an nfet and n-type for a pfet
    body = voltage(nodes["b"])
    for terminal in "ds":
        side = voltage(nodes[terminal])
        found.append(f"vecmax({body}-{side})-{FORWARD_LIMIT}" if "nfet" in model else f"vecmax({side}-{body})-{FORWARD_LIMIT}")
    if "pfet" in model:
        found.append(f"vecmax(0-{body})-{FORWARD_LIMIT}")
    return found


def build_deck(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stimulus = (ROOT / STIMULUS).read_text()
    setup = (ROOT / "benches/mux_setup.spice").read_text()
    texts = [Path(netlist).read_text()] + [(ROOT / name).read_text() for name in SPICE_FILES]
    # Only the IP's devices are rated; the logic's cells are the bench's model of the logic
    listed = list(devices(read_subcircuits(texts), [one for one in top_instances(setup) if one[2] == "trugate_mux"]))
    if not listed:
        raise StressError("no device was found under the bench's instances")

    def absolute(text):
        return re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", text)

    body = absolute(stimulus.split("\n", 1)[1]).replace(f".include {(ROOT / 'benches/mux_setup.spice').resolve()}", absolute(setup))
    # ngspice lowers the case of the path in sim_args, so the logic's image is linked into the run folder
    image = folder / "cosim.vvp"
    image.unlink(missing_ok=True)
    if not (ROOT / "build/cosim/trugate_ctrl.vvp").is_file():
        raise StressError("build/cosim/trugate_ctrl.vvp is missing: run make")
    image.symlink_to(ROOT / "build/cosim/trugate_ctrl.vvp")
    body = body.replace("$ROOT/build/cosim/trugate_ctrl.vvp", "./cosim.vvp")
    lines = ["* stress bench with rating checks", f".include {header}", f".include {netlist}", body, ".control",
             "set num_threads=1", f"tran 2n {STOP} 0 5n"]
    for index, (path, model, nodes) in enumerate(listed):
        lines.append(f"let r{index} = " + " ".join(f"max({expression}," for expression in checks(model, nodes)[:-1])
                     + checks(model, nodes)[-1] + ")" * (len(checks(model, nodes)) - 1))
    lines += [f"print r{index}" for index in range(len(listed))]
    lines += [".endc", ".end"]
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
        excess = {int(index): float(value) for index, value in re.findall(r"(?m)^r(\d+) = (\S+)", done.stdout)}
        if len(excess) != len(listed):
            raise StressError(f"ngspice printed {len(excess)} of {len(listed)} device results")
        worst = max(excess, key=excess.get)
        ranked = sorted(excess, key=excess.get, reverse=True)[:5]
        for index in ranked:
            print(f"stress: {listed[index][0]} ({listed[index][1]}) margin {-excess[index]:.4f} V", file=sys.stderr)
        print(f"rating_margin_v = {-excess[worst]:.6g}")
    except (StressError, KeyError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
