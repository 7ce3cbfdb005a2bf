"""Device ratings of the mux over the stress decks: every device against its gate and drain ratings,
and every junction against 0.3 V of forward bias."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "spice/trugate_ctrl_cosim.spice"
IMAGE = ROOT / "build/cosim/trugate_ctrl.vvp"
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


class Deck(NamedTuple):
    name: str
    stimulus: str
    stop: str
    max_step: str


# The first deck calibrates, and the decks with a loaded code take its code. The truncation error sets
# the step at the edges; at tt, 50 ns gave the margins of a 5 ns max step within 3 mV. The wake deck's
# 510 us of quiet cost about 34 time points at each clock edge whatever the max step, so 500 ns there
# saves only a tenth; at tt it moved no margin by more than 6 mV from that of 50 ns.
SWITCHING = Deck("switching", "benches/stress.sp", "82u", "50n")
DECKS = (
    SWITCHING,
    Deck("en_drop", "benches/stress_en_drop.sp", "13u", "50n"),
    Deck("wake", "benches/stress_wake.sp", "540u", "500n"),
    Deck("powerup_vddl_last", "benches/stress_powerup_vddl_last.sp", "50u", "50n"),
    Deck("powerup_vddl_first", "benches/stress_powerup_vddl_first.sp", "50u", "50n"),
    Deck("powerup_vssh_last", "benches/stress_powerup_vssh_last.sp", "50u", "50n"),
)
LOADED = ("en_drop", "wake")

# Nodes that the decks after the first save for their event checks
EVENT_NODES = ("en", "cal_done", "ch_en0", "rep_en", "dac0", "dac1", "dac2", "dac3", "vddl", "vddh", "vssh")

# Supplies of each power-up deck in the order in which they must arrive
POWERUP_ORDERS = {
    "powerup_vddl_last": (("vddh", "vssh"), ("vddl",)),
    "powerup_vddl_first": (("vddl",), ("vddh", "vssh")),
    "powerup_vssh_last": (("vddl", "vddh"), ("vssh",)),
}
# Corner parameter of each supply
SUPPLY_PARAMS = {"vddl": "vdd", "vddh": "vddh", "vssh": "vssh"}

# Logic outputs switch in a few ns, so edges this close belong to one event
SAME_EDGE = 50e-9


def seconds(value):
    """A SPICE time such as 82u in seconds."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[munpf]?)s?", value.strip().lower())
    if not match:
        raise StressError(f"can't read the time {value!r}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "meg": 1e6}[match[2]]
    return float(match[1]) * scale


def param_values(lines):
    """{name: value} of .param lines whose values are plain numbers."""
    found = {}
    for line in lines:
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", re.sub(r"(?i)^\.param\s+", "", line.strip())):
            try:
                found[name.lower()] = float(value)
            except ValueError:
                pass
    return found


def calibrated_code(output):
    """The code that the switching deck printed, as an integer from 0 to 15."""
    found = re.search(r"(?m)^code\s*=\s*(\S+)", output)
    if not found:
        raise StressError("the switching deck printed no calibrated code, which the decks with a loaded code need")
    try:
        value = float(found[1])
    except ValueError:
        raise StressError(f"the calibrated code {found[1]!r} is not a number") from None
    if not 0 <= value <= 15 or value != int(value):
        raise StressError(f"the calibrated code {found[1]} is not a 4-bit code")
    return int(value)


def loaded_code(calibrated):
    """The code to load, one step inside the range at its ends. A wake at 0 or 15 can leave the code
    where it is, and the wake deck must see a step."""
    return min(max(calibrated, 1), 14)


def crossings(time, values, level):
    """(time, +1 rising or -1 falling) of each crossing of the level, interpolated linearly."""
    above = np.asarray(values) > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        first, second = values[index], values[index + 1]
        at = time[index] + (level - first) * (time[index + 1] - time[index]) / (second - first)
        found.append((float(at), 1 if above[index + 1] else -1))
    return found


def edges(time, values, level, direction, after=-np.inf):
    """Times of the rising (+1) or falling (-1) crossings of the level after a time."""
    return [at for at, sense in crossings(time, values, level) if sense == direction and at > after]


def code_at(time, bits, at, level):
    """The code that the bit traces, LSB first, show at a time."""
    return sum(1 << index for index, bit in enumerate(bits) if np.interp(at, time, bit) > level)


def code_steps(time, bits, level, after=-np.inf):
    """(time, code before, code after) of each change of the code after a time. The bits of one step
    cross within SAME_EDGE of each other."""
    times = sorted(at for bit in bits for at, _ in crossings(time, bit, level) if at > after)
    groups = []
    for at in times:
        if groups and at - groups[-1][-1] <= SAME_EDGE:
            groups[-1].append(at)
        else:
            groups.append([at])
    steps = []
    for group in groups:
        before = code_at(time, bits, max(group[0] - SAME_EDGE, time[0]), level)
        settled = code_at(time, bits, min(group[-1] + SAME_EDGE, time[-1]), level)
        if before != settled:
            steps.append((group[0], before, settled))
    return steps


def one(found, what):
    if not found:
        raise StressError(f"{what} was not found")
    return found[0]


def loaded_start(time, trace, level, code):
    """Time of the CAL_DONE rise that loads the code, checked against the code shown just after it."""
    start = one(edges(time, trace("cal_done"), level, 1), "the rise of CAL_DONE")
    bits = [trace(f"dac{bit}") for bit in range(4)]
    shown = code_at(time, bits, start + SAME_EDGE, level)
    if shown != code:
        raise StressError(f"the DAC shows code {shown} after the load, not the code {code} that was loaded")
    return start, bits


def check_en_drop(time, trace, level, code):
    """The channel on at the loaded code, then EN's fall, which turns it off and resets the code to 0."""
    start, bits = loaded_start(time, trace, level, code)
    on = one(edges(time, trace("ch_en0"), level, 1, start), "channel 0's turn-on")
    dropped = one(edges(time, trace("en"), level, -1, on), "EN's fall while channel 0 is on")
    off = one(edges(time, trace("ch_en0"), level, -1, on), "channel 0's turn-off")
    reset = one(edges(time, trace("cal_done"), level, -1, start), "the reset of CAL_DONE")
    if not (0 <= off - dropped <= SAME_EDGE and 0 <= reset - dropped <= SAME_EDGE):
        raise StressError(f"channel 0 fell at {off * 1e6:.3f} us and CAL_DONE at {reset * 1e6:.3f} us, "
                          f"not at EN's fall at {dropped * 1e6:.3f} us")
    if code_at(time, bits, time[-1], level) != 0:
        raise StressError("the code is not 0 at the end of the EN drop")
    return (f"code {code} loaded at {start * 1e6:.2f} us, channel 0 on at {on * 1e6:.2f} us, "
            f"EN fell at {dropped * 1e6:.2f} us and channel 0 went off with it")


def check_wake(time, trace, level, code):
    """One wake with channel 0 on, then one code step of one code at the select edge that turns
    channel 0 off, and channel 0 on again at the new code."""
    start, bits = loaded_start(time, trace, level, code)
    wakes = edges(time, trace("rep_en"), level, 1, start)
    if len(wakes) != 1:
        raise StressError(f"the replica woke {len(wakes)} times after the load, not once")
    asleep = one(edges(time, trace("rep_en"), level, -1, wakes[0]), "the end of the wake")
    steps = code_steps(time, bits, level, start + SAME_EDGE)
    if len(steps) != 1:
        raise StressError(f"the code changed {len(steps)} times after the load, not once")
    at, before, after = steps[0]
    if at < asleep or before != code or abs(after - before) != 1:
        raise StressError(f"the code went from {before} to {after} at {at * 1e6:.3f} us, "
                          f"not one step from {code} after the wake ended at {asleep * 1e6:.3f} us")
    if not any(abs(at - off) <= SAME_EDGE for off in edges(time, trace("ch_en0"), level, -1, start)):
        raise StressError(f"the code stepped at {at * 1e6:.3f} us, where channel 0 did not turn off")
    one(edges(time, trace("ch_en0"), level, 1, at), "channel 0's turn-on at the new code")
    return (f"wake from {wakes[0] * 1e6:.2f} to {asleep * 1e6:.2f} us, code {before} to {after} at the select "
            f"edge at {at * 1e6:.3f} us")


def check_powerup(time, trace, order, finals):
    """Each supply at its corner value at the end, and the groups of supplies in order, each supply
    counted as arrived at 90 % of its value."""
    arrived = {}
    for group in order:
        for supply in group:
            values, final = trace(supply), finals[supply]
            if abs(values[-1] - final) > 0.01 * abs(final):
                raise StressError(f"{supply} ends at {values[-1]:.3f} V, not at {final:.3f} V")
            arrived[supply] = float(time[np.argmax(np.abs(values) >= 0.9 * abs(final))])
    for earlier, later in zip(order, order[1:]):
        if max(arrived[supply] for supply in earlier) >= min(arrived[supply] for supply in later):
            raise StressError(f"{', '.join(later)} did not arrive after {', '.join(earlier)}")
    return ", then ".join(" and ".join(f"{supply} at {arrived[supply] * 1e6:.1f} us" for supply in group)
                          for group in order)


def build_deck(folder, deck, trim=None):
    """Writes the deck's run file and returns (device list, corner parameters)."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not IMAGE.is_file():
        raise StressError("build/cosim/trugate_ctrl.vvp is missing: run make")
    image = folder / "cosim.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(IMAGE)
    read = []
    body = inline(ROOT / deck.stimulus, read).split("\n", 1)[1]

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
    if trim is not None:
        restated.append(f".param trim={trim}")
    lines = ["* stress bench with rating checks", f".include {header}", f".include {netlist}", body, *restated,
             ".control", "set num_threads=1"]
    if deck.name == SWITCHING.name:
        lines += ["save " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
        lines += ["save cal_done dac0 dac1 dac2 dac3", f"tran 1n {deck.stop} 0 {deck.max_step}",
                  "meas tran cal_done_s when v(cal_done)=0.8 rise=1"]
        lines += [f"meas tran code_b{bit} find v(dac{bit}) at=64u" for bit in range(4)]
        lines += ["let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)",
                  "print code"]
        # Store the run on a 1 ns grid, in binary, for the rating checks
        lines += ["linearize", "set filetype=binary", "write stress.raw", ".endc", ".end"]
    else:
        # Keep the simulator's own time points, which a 1 ns grid over the wake would multiply
        saved = sorted(set(nodes) | set(EVENT_NODES))
        lines += ["save " + " ".join(saved[start:start + 20]) for start in range(0, len(saved), 20)]
        lines += [f"tran 1n {deck.stop} 0 {deck.max_step}", "set filetype=binary", f"write {raw_name(deck)}",
                  ".endc", ".end"]
    (folder / run_name(deck)).write_text("\n".join(lines) + "\n")
    return listed, param_values(restated)


def run_name(deck):
    return "stress_run.sp" if deck.name == SWITCHING.name else f"stress_{deck.name}.sp"


def raw_name(deck):
    return "stress.raw" if deck.name == SWITCHING.name else f"stress_{deck.name}.raw"


def log_name(deck):
    return "stress_run.log" if deck.name == SWITCHING.name else f"stress_{deck.name}.log"


def simulate(folder, deck):
    """Runs the deck's ngspice process and returns its output and CPU time (user plus system, in s)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", run_name(deck)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    output = done.stdout + done.stderr
    (folder / log_name(deck)).write_text(output)
    # A failed operating point falls back to a transient one, which leaves latches undecided
    failed = (r"(?m)^(Error|ERROR|Fatal|FATAL|Timestep too small|Undefined parameter)|simulation\(s\) aborted|"
              r"doAnalyses: TRAN:|Transient op started")
    if done.returncode != 0 or re.search(failed, output):
        raise StressError(f"ngspice failed on the {deck.name} deck; see {folder / log_name(deck)}")
    return done.stdout, cpu


def read_run(folder, deck):
    """(time, trace) of the deck's raw file, which is then removed: the waveforms take some 200 MB a
    corner and serve nothing else. trace(node) gives a node's voltages."""
    names, data = read_raw(folder / raw_name(deck))
    (folder / raw_name(deck)).unlink()
    column = {name.lower(): index for index, name in enumerate(names)}
    if "time" not in column:
        raise StressError(f"the {deck.name} run has no time")
    time = data[:, column["time"]]
    if time[-1] < seconds(deck.stop) * (1 - 1e-6):
        raise StressError(f"the {deck.name} run ended at {time[-1] * 1e6:.3f} us, before {deck.stop}")

    def trace(node):
        if node in ("0", "gnd"):
            return np.zeros(len(data))
        for key in (f"v({node})", node):
            if key in column:
                return data[:, column[key]]
        raise StressError(f"the {deck.name} run has no voltage of {node}")

    return time, trace


def rate(deck, folder, trim=None):
    """Runs one deck and returns its least margin, with the calibrated code of the switching deck."""
    listed, params = build_deck(folder, deck, trim)
    print(f"stress {deck.name}: {len(listed)} devices under check", file=sys.stderr, flush=True)
    output, cpu = simulate(folder, deck)
    print(f"stress {deck.name}: ngspice took {cpu:.1f} CPU-s", file=sys.stderr, flush=True)
    code = None
    if deck.name == SWITCHING.name:
        if not re.search(r"(?m)^cal_done_s\s*=\s*\d", output):
            raise StressError("calibration never ended, so the run does not show the calibrated mux")
        code = calibrated_code(output)
        print(f"stress {deck.name}: calibrated code {code}", file=sys.stderr)
    time, trace = read_run(folder, deck)
    if deck.name != SWITCHING.name:
        if "vdd" not in params:
            raise StressError("the corner's vdd is not a plain number")
        level = params["vdd"] / 2
        if deck.name == "en_drop":
            found = check_en_drop(time, trace, level, trim)
        elif deck.name == "wake":
            found = check_wake(time, trace, level, trim)
        else:
            finals = {supply: params.get(name) for supply, name in SUPPLY_PARAMS.items()}
            if None in finals.values():
                raise StressError("the corner's supplies are not all plain numbers")
            found = check_powerup(time, trace, POWERUP_ORDERS[deck.name], finals)
        print(f"stress {deck.name}: {found}", file=sys.stderr)
    ranked = sorted(margins(listed, trace), key=lambda item: item[2])
    for path, model, margin, rating in ranked[:8]:
        print(f"stress {deck.name}: {path} ({model}) {rating}: margin {margin:.4f} V", file=sys.stderr)
    return ranked[0][2], code


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        least, trim = {}, None
        for deck in DECKS:
            least[deck.name], code = rate(deck, folder, trim if deck.name in LOADED else None)
            if code is not None:
                trim = loaded_code(code)
        for name, margin in least.items():
            print(f"rating_margin_{name}_v = {margin:.6g}")
        print(f"rating_margin_v = {min(least.values()):.6g}")
    except (StressError, KeyError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
