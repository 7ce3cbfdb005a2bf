"""Stress bench with well junction capacitance"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/trugate_mux.toml"
LAYOUT_LOG = ROOT / "build/layout/analog_switch.log"
GDS = ROOT / "build/layout/analog_switch.gds"
CELL = "analog_switch"
DEEP_NWELL_LAYER = (64, 18)
MAGIC_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"

# Kit diode of each well kind, with the junction's p side, n side and the Magic rule that already puts
# an area capacitance on the same pair. The deep n-wells are all tied to VDDH by the layout script's
# deep_well procedure, and Magic reports no name for them.
KINDS = {
    "hole": ("sky130_fd_pr__model__parasitic__diode_pw2dn", "{well}", "VDDH", r"defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell"),
    "thinhole": ("sky130_fd_pr__model__parasitic__diode_pw2dn", "{well}", "VDDH", r"defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell"),
    "own": ("sky130_fd_pr__model__parasitic__diode_pd2nw", "GND", "{well}", r"defaultareacap\s+nwell\s+well\s+dnwell\s+dwell"),
    "deep": ("sky130_fd_pr__model__parasitic__diode_ps2dn", "GND", "VDDH", r"defaultareacap\s+dnwell\s+dwell"),
}
JUNCTION_KEYS = ("cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp", "tref")


class WellError(Exception):
    pass


def log_wells(path):
    """(name, kind, area um2, perimeter um) of each isolated well that the layout script printed."""
    try:
        text = path.read_text()
    except OSError as error:
        raise WellError(f"can't read {path}: {error}; run make layout") from None
    found = []
    for line in text.splitlines():
        if not line.startswith("well "):
            continue
        match = re.fullmatch(r"well\s+(\S+)\s+([\d.]+)\s+x\s+([\d.]+)\s+um\s+\((\w+)\)\s*", line)
        if not match or match[4] not in KINDS:
            raise WellError(f"{path}: can't read the well line '{line}'")
        width, height = float(match[2]), float(match[3])
        found.append((match[1], match[4], width * height, 2 * (width + height)))
    if not found:
        raise WellError(f"{path} names no well")
    return found


def deep_wells(path):
    """(name, kind, area um2, perimeter um) of each deep n-well in the GDS."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"can't read {path}: {error}") from None
    index = layout.find_layer(*DEEP_NWELL_LAYER)
    if index is None:
        raise WellError(f"{path} has no deep n-well layer {DEEP_NWELL_LAYER}")
    region = kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    unit = layout.dbu
    found = [(f"DNW{number}", "deep", polygon.area() * unit ** 2, polygon.perimeter() * unit)
             for number, polygon in enumerate(region.each(), 1)]
    if not found:
        raise WellError(f"{path} has no deep n-well")
    return found


def magic_area_caps():
    """Magic's area capacitance of each well kind, in F/um2, from its tech file's extraction section."""
    try:
        text = MAGIC_TECH.read_text()
    except OSError as error:
        raise WellError(f"can't read {MAGIC_TECH}: {error}") from None
    found = {}
    for kind, (_, _, _, rule) in KINDS.items():
        values = set(re.findall(rf"(?m)^\s*{rule}\s+(\S+)\s*$", text))
        if len(values) != 1:
            raise WellError(f"{MAGIC_TECH} gives {len(values)} values for '{rule}', not one")
        found[kind] = float(values.pop()) * 1e-18
    return found


def evaluate(expression, params, where, depth=0):
    """A kit expression such as {sw_pw_dnw_cj*1e-12}, its names looked up in params."""
    if depth > 10:
        raise WellError(f"{where}: '{expression}' refers to itself")

    def value(match):
        word = match[0]
        if word[0].isdigit() or word[0] == ".":
            return word
        if word.lower() not in params:
            raise WellError(f"{where}: {word} in '{expression}' is set in no file read")
        return repr(evaluate(params[word.lower()], params, where, depth + 1))

    text = re.sub(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_]\w*", value, expression.strip().strip("{}'"))
    try:
        return float(eval(text, {"__builtins__": {}}))
    except (SyntaxError, TypeError, ZeroDivisionError, NameError) as error:
        raise WellError(f"{where}: can't evaluate '{expression}': {error}") from None


def read_params(path, params):
    """Add each .param of a kit file to params, unevaluated. Only the braced part of a value is kept: the
    term after it is Monte Carlo's, which MC_PR_SWITCH at 0 removes."""
    try:
        text = path.read_text()
    except OSError as error:
        raise WellError(f"can't read {path}: {error}") from None
    for name, expression in re.findall(r"(?m)^(?:\.param|\+)\s+(\w+)\s*=\s*(\{[^}]*\}|[^\s;]+)", text):
        params[name.lower()] = expression


def kit_junctions(header):
    """{kind: {key: value}} of the kit diodes that the corner's header loads, the temperature and the
    name of the corner's parameter file."""
    params = {}
    read_params(header, params)
    text = header.read_text()
    if evaluate(params.get("mc_pr_switch", "none"), params, header) != 0:
        raise WellError(f"{header}: MC_PR_SWITCH is not 0, so the kit's values are not the corner's")
    temperature = re.search(r"(?m)^\.temp\s+(\S+)", text)
    includes = {Path(path).name: Path(path) for path in re.findall(r"(?m)^\.include\s+(\S+)", text)}
    fet = [path for name, path in includes.items() if name.startswith("parameters_fet_")]
    if not temperature or len(fet) != 1 or "models_global.spice" not in includes or "models_diodes.spice" not in includes:
        raise WellError(f"{header}: no temperature, fet parameters, models_global.spice or models_diodes.spice")
    read_params(fet[0], params)
    read_params(includes["models_global.spice"], params)
    diodes = includes["models_diodes.spice"].read_text()
    found = {}
    for kind, (model, *_) in KINDS.items():
        block = re.search(rf"(?ms)^\.subckt\s+{model}\s.*?^\.ends", diodes)
        if not block:
            raise WellError(f"{includes['models_diodes.spice']} has no {model}")
        values = dict(re.findall(r"(?m)^\+\s*(\w+)\s*=\s*(\{[^}]*\}|[^\s;]+)", block[0]))
        missing = [key for key in JUNCTION_KEYS if key not in values]
        if missing:
            raise WellError(f"{model} sets no {', '.join(missing)}")
        found[kind] = {key: evaluate(values[key], params, model) for key in JUNCTION_KEYS}
    return found, float(temperature[1]), fet[0].name


def junction_cap(model, area, perimeter, temperature, bias):
    """The diode's junction capacitance in F at the reverse bias, with ngspice's tlevc=1 temperature terms.
    The kit writes cj per um2 and cjsw per um, because its models run at scale=1u."""
    delta = temperature - model["tref"]
    cj, cjsw = model["cj"] * (1 + model["cta"] * delta), model["cjsw"] * (1 + model["ctp"] * delta)
    pb, php = model["pb"] - model["tpb"] * delta, model["php"] - model["tphp"] * delta
    return cj * area / (1 + bias / pb) ** model["mj"] + cjsw * perimeter / (1 + bias / php) ** model["mjsw"]


def subcircuit_nodes(text):
    """The node names of the channel's extracted subcircuit."""
    block = re.search(rf"(?msi)^\.subckt\s+{CELL}\s(.*?)^\.ends", text)
    if not block:
        raise WellError(f"the netlist has no .subckt {CELL}")
    nodes = set(block[1].split("\n", 1)[0].split())
    for line in block[1].split("\n")[1:]:
        words = line.split()
        if words and words[0][0].lower() in "xmcrd":
            nodes.update(word for word in words[1:] if "=" not in word and not re.fullmatch(r"[-+\d.eE]+", word))
    return nodes


def node_of(name, nodes):
    """The extracted node of a well's net: the net itself, or a driver's net that Magic prefixed with the
    driver's instance name (xon_n1 for N1)."""
    found = [node for node in nodes if node.lower() == name.lower() or node.lower().endswith("_" + name.lower())]
    if len(found) != 1:
        raise WellError(f"the well {name} has {len(found)} nodes in the netlist ({', '.join(sorted(found)) or 'none'}), not one")
    return found[0]


def well_capacitors(wells, junctions, magic, temperature, bias, nodes):
    """(well, kind, p node, n node, kit C, Magic's C, added C) of each well; the capacitor added is the kit's
    junction less the area capacitance that the extraction already holds on the same pair of nodes."""
    rows = []
    for name, kind, area, perimeter in wells:
        _, p_side, n_side, _ = KINDS[kind]
        p_node = node_of(p_side.format(well=name), nodes)
        n_node = node_of(n_side.format(well=name), nodes)
        kit = junction_cap(junctions[kind], area, perimeter, temperature, bias)
        extracted = magic[kind] * area
        added = max(kit - extracted, 0.0) if p_node != n_node else 0.0
        rows.append((name, kind, area, perimeter, p_node, n_node, kit, extracted, added))
    return rows


def add_capacitors(text, rows, note):
    """The netlist with one capacitor a well inserted at the end of the channel's subcircuit."""
    lines = [f"* {note}"]
    for number, (name, kind, _, _, p_node, n_node, _, _, added) in enumerate(rows, 1):
        if added > 0:
            lines.append(f"Cjw{number} {p_node} {n_node} {added:.5g}")
    block = re.search(rf"(?msi)^\.subckt\s+{CELL}\s.*?^(?=\.ends)", text)
    return text[:block.end()] + "\n".join(lines) + "\n" + text[block.end():]


def run_signoff(folder, corners):
    """The stress bench at the corners on the bare extraction, which also leaves signoff's header and netlist."""
    command = ["signoff", "sim", CONFIG, "stress", "--corner", ",".join(corners), "-j", "2", "--out", str(folder)]
    print("well-caps: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    margins = {}
    values = folder / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as handle:
            margins = {record["where"]: float(record["value"]) for record in csv.DictReader(handle) if record["row"] == "device_ratings"}

    # signoff exits 1 on a missed row, which is a result here; anything else is a failure
    missing = [corner for corner in corners if corner not in margins]
    if done.returncode not in (0, 1) or missing:
        raise WellError(f"signoff sim gave no device_ratings at {', '.join(missing) or 'every corner'} "
                        f"(exit {done.returncode}); see {folder / 'signoff.log'}")
    return margins


def run_stress(folder, header, netlist, startup):
    """benches/stress.py on the netlist with the wells; its margin and its list of least margins. ngspice
    takes signoff's start-up file, which sets the kit's compatibility mode, from SPICE_USERINIT_DIR."""
    folder.mkdir(parents=True, exist_ok=True)
    if not (startup / ".spiceinit").is_file():
        raise WellError(f"signoff left no .spiceinit in {startup}")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SPICE_USERINIT_DIR=str(startup), PDK="sky130A")
    done = subprocess.run(["python3", "benches/stress.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    margin = re.search(r"(?m)^rating_margin_v\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not margin:
        raise WellError(f"the stress bench failed in {folder}; see {folder / 'command.log'}")
    return float(margin[1]), [line for line in done.stderr.splitlines() if "margin" in line]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corners", default="ss_cold,ff_cold")
    parser.add_argument("--bias", type=float, default=0.0, help="reverse bias of every junction, V")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    out = arguments.out.resolve()
    try:
        # Read the wells, the kit and Magic's rules
        wells = log_wells(LAYOUT_LOG) + deep_wells(GDS)
        magic = magic_area_caps()
        print(f"well-caps: {len(wells)} wells from {LAYOUT_LOG.name} and {GDS.name}", flush=True)

        # Extract and run the bare channel
        bare = out / "extracted"
        bare.mkdir(parents=True, exist_ok=True)
        baseline = run_signoff(bare, corners)

        # Add the wells to each corner's netlist
        jobs = {}
        for corner in corners:
            source = bare / "spec" / "stress" / corner
            header, netlist = source / "header.spice", source / "cells.spice"
            junctions, temperature, fet = kit_junctions(header)
            text = netlist.read_text()
            rows = well_capacitors(wells, junctions, magic, temperature, arguments.bias, subcircuit_nodes(text))
            note = (f"well junctions at {arguments.bias:g} V reverse bias, {temperature:g} C, kit models_diodes.spice "
                    f"with {fet}, less Magic's area capacitance")
            folder = out / "wells" / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(add_capacitors(text, rows, note))
            print(f"\nwell-caps: {corner}, {note}")
            print(f"  {'well':<6} {'kind':<9} {'area':>8} {'perim':>7}  {'p node':<8} {'n node':<8} {'kit fF':>8} {'Magic fF':>9} {'added fF':>9}")
            for name, kind, area, perimeter, p_node, n_node, kit, extracted, added in rows:
                print(f"  {name:<6} {kind:<9} {area:8.1f} {perimeter:7.1f}  {p_node:<8} {n_node:<8} "
                      f"{kit * 1e15:8.2f} {extracted * 1e15:9.2f} {added * 1e15:9.2f}")
            print(f"  total added {sum(row[-1] for row in rows) * 1e15:.1f} fF", flush=True)
            jobs[corner] = (folder / "run", header, folder / "cells.spice", bare / "spice")

        # Run the stress bench, two corners at a time
        print("\nwell-caps: running the stress bench on the netlists with the wells", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = {corner: pool.submit(run_stress, *job) for corner, job in jobs.items()}
            results = {corner: future.result() for corner, future in results.items()}
    except WellError as error:
        print(f"well-caps: {error}", file=sys.stderr)
        return 1

    # Report both margins
    print("\nwell-caps: rating_margin_v (at least 0 V)")
    for corner in corners:
        margin, least = results[corner]
        verdict = "met" if margin >= 0 else "missed"
        print(f"  {corner}: {margin:.4f} V with the wells ({verdict}), {baseline[corner]:.4f} V on the bare extraction")
        for line in least:
            print(f"    {line.removeprefix('stress: ')}")
    if any(math.isnan(results[corner][0]) for corner in corners):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
