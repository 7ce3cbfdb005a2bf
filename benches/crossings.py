"""Specification rows at the crossings of the sign-off corners."""

import argparse
import csv
import datetime
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/trugate_mux.toml"
WORK = Path("build/crossings")
DOCUMENT = Path("doc/crossings.rst")
CALIBRATED = "mux"
HOLD_CODE = "code"
GROUPS = {
    "temperature": "Typical transistors at the extreme temperatures",
    "supplies": "Supplies of the opposite corner",
    "passives": "Passives of the opposite corner",
}


class CrossingError(Exception):
    pass


def load(path):
    """The configuration with its included files, whose arrays of tables add up."""
    try:
        table = tomllib.loads((ROOT / path).read_text())
    except (OSError, ValueError) as error:
        raise CrossingError(f"can't read {path}: {error}") from None
    included = table.pop("include", [])
    merged = {}
    for part in [load(other) for other in ([included] if isinstance(included, str) else included)] + [table]:
        for key, value in part.items():
            merged[key] = merged[key] + value if isinstance(value, list) and key in merged else value
    return merged


def supplies(corner):
    return {"vdd": corner["vdd"], "params": dict(corner.get("params", {}))}


def passives(corner):
    return {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}


def crossings(corners):
    """(group, corner) for each combination that the corners leave out: typical transistors at the other
    corners' temperatures, and each extreme corner with the supplies or the passives of the opposite one."""
    typical = [corner for corner in corners if corner["process"] == "tt"]
    if len(typical) != 1:
        raise CrossingError(f"the configuration has {len(typical)} typical corners, not one")
    typical = typical[0]
    processes = list(dict.fromkeys(corner["process"] for corner in corners if corner is not typical))
    extremes = sorted((corner for corner in corners if corner is not typical),
                      key=lambda corner: (processes.index(corner["process"]), corner["temp"]))
    found = []

    # Typical transistors, cold and hot
    for temp in sorted({corner["temp"] for corner in extremes} - {typical["temp"]}):
        word = "cold" if temp < typical["temp"] else "hot"
        found.append(("temperature", typical | {"name": f"tt_{word}", "temp": temp}))

    # Pair each extreme with the other process at its temperature
    partners = {}
    for corner in extremes:
        others = [other for other in extremes if other["process"] != corner["process"] and other["temp"] == corner["temp"]]
        if len(others) != 1:
            raise CrossingError(f"corner {corner['name']} has {len(others)} opposite corners at {corner['temp']} C, not one")
        partners[corner["name"]] = others[0]

    # Swap the supplies, then the passives
    for corner in extremes:
        opposite = partners[corner["name"]]
        if supplies(opposite) != supplies(corner):
            word = "high" if opposite["vdd"] > corner["vdd"] else "low"
            found.append(("supplies", corner | {"name": f"{corner['name']}_{word}_supplies"} | supplies(opposite)))
    for corner in extremes:
        opposite = partners[corner["name"]]
        if passives(opposite) != passives(corner):
            found.append(("passives", corner | {"name": f"{corner['name']}_{passives(opposite)['res']}_rc"} | passives(opposite)))
    return found


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(entry)}" for key, entry in value.items()) + "}"
    return repr(value)


def write_configuration(found, path):
    lines = ["# Crossings of the sign-off corners, written by benches/crossings.py", f'include = "{CONFIG}"',
             'name = "trugate_mux_crossings"']
    for _, corner in found:
        lines += ["", "[[corner]]"]
        lines += [f"{key} = {toml_value(corner[key])}" for key in ("name", "process", "vdd", "temp", "res", "cap", "params")
                  if key in corner and corner[key] not in ("typ", {})]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def chosen_rows(config):
    """The rows that a transistor bench measures at a corner, and (names, reason) for those left out."""
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows, left = [], {}
    for row in config.get("spec", []):
        bench = row["figure"].rpartition(".")[0]
        if bench not in benches:
            left.setdefault("No bench measures the figure yet.", []).append(row["name"])
        elif "no_corners" in benches[bench]:
            left.setdefault("The bench has no transistor corners.", []).append(row["name"])
        elif row.get("samples"):
            left.setdefault("Mismatch is run at the typical corner only.", []).append(row["name"])
        else:
            rows.append(row)

    # A row that repeats another's figure and limits at fewer corners is shown once
    def same(one, other):
        return all(one.get(key) == other.get(key) for key in ("figure", "min", "max"))

    repeated = []
    for row in rows:
        if row.get("corners") and (wider := [other["name"] for other in rows if not other.get("corners") and same(row, other)]):
            repeated.append(row)
            left.setdefault(f"The row {wider[0]} has the same figure and limit at every corner.", []).append(row["name"])
    return [row for row in rows if row not in repeated], benches, left


def uses_hold_code(bench):
    """True where the bench's deck takes the hold code as a parameter instead of calibrating."""
    if "deck" not in bench:
        return False
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", (ROOT / bench["deck"]).read_text())
    return bool(re.search(rf"(?im)^\.param\b.*\b{HOLD_CODE}\s*=", text))


class Run:
    def __init__(self, bench, corner, rows):
        self.bench, self.corner, self.rows = bench, corner, rows
        self.folder = WORK / "runs" / f"{bench}.{corner}"
        self.log = WORK / "logs" / f"{bench}.{corner}.log"
        self.code = self.calibrated = self.returncode = None
        self.values, self.faults = {}, {}
        self.cpu = self.seconds = 0.0

    def command(self):
        words = ["signoff", "sim", str(WORK / "crossings.toml"), self.bench, "--corner", self.corner, "--samples", "0",
                 "-j", "1", "--out", str(self.folder)]
        return words + ([f"--at={HOLD_CODE}={self.code}"] if self.code is not None else [])

    def execute(self):
        self.log.parent.mkdir(parents=True, exist_ok=True)
        started = time.monotonic()
        try:
            with open(self.log, "w") as stream:
                process = subprocess.Popen(self.command(), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
                # wait4 gives the CPU time of signoff and of every simulator that it waited for
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
        except OSError as error:
            self.fail(f"signoff could not be started: {error}")
            return self
        self.seconds = time.monotonic() - started
        self.cpu = usage.ru_utime + usage.ru_stime
        self.returncode = process.returncode
        self.read()
        return self

    def read(self):
        text = self.log.read_text(errors="replace") if self.log.is_file() else ""

        # Faults of rows that got no value
        for name, status, words in re.findall(r"(?m)^row (\S+), ([^:]+): (.*)$", text):
            if not status.startswith(("met", "missed", "measured")):
                self.faults[name] = words.strip()

        # Values of every row that the bench measured
        table = ROOT / self.folder / "spec" / "values.csv"
        if table.is_file():
            with open(table, newline="") as stream:
                for entry in csv.DictReader(stream):
                    try:
                        self.values.setdefault(entry["row"], []).append(float(entry["value"]))
                    except (KeyError, ValueError):
                        self.faults.setdefault(entry.get("row", "?"), f"unreadable value {entry.get('value')!r}")

        # The code that the logic's calibration reached
        logs = sorted((ROOT / self.folder / "spec" / self.bench).glob(f"{self.corner}*/run.log"))
        for path in logs:
            if found := re.search(r"(?m)^code\s*=\s*(\S+)", path.read_text(errors="replace")):
                self.calibrated = round(float(found[1]))

        # Anything else is a run that could not be judged
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        general = lines[-1] if lines else "signoff printed nothing"
        if self.returncode not in (0, 1):
            general = f"signoff stopped ({general})"
        for row in self.rows:
            if row["name"] not in self.values and row["name"] not in self.faults:
                self.faults[row["name"]] = general

    def fail(self, reason):
        self.faults = {row["name"]: reason for row in self.rows}

    def as_record(self):
        return {"bench": self.bench, "corner": self.corner, "code": self.code, "returncode": self.returncode,
                "seconds": round(self.seconds, 1), "cpu": round(self.cpu, 1), "faults": self.faults if self.returncode is None else {}}


def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars)


def judge(row, run):
    """(value, status, error) of one row at one crossing."""
    numbers = run.values.get(row["name"], [])
    if row["name"] in run.faults or not numbers:
        return None, "error", run.faults.get(row["name"], "no figure was printed")
    if not all(math.isfinite(number) for number in numbers):
        return None, "error", f"the figure is not a number ({', '.join(map(str, numbers))})"
    value = min(numbers, key=lambda number: margin(row, number))
    return value, "met" if margin(row, value) >= 0 else "missed", ""


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bars = [f"{sign} {row[key]:g}{unit}" for key, sign in (("min", "≥"), ("max", "≤")) if key in row]
    return ", ".join(bars)


def schedule(runs, hold_benches, jobs):
    """Run everything with at most jobs simulations at a time. A bench that takes the hold code waits for the
    calibrated bench at its crossing."""
    waiting = [run for run in runs if run.bench in hold_benches]
    queue = [run for run in runs if run.bench not in hold_benches]
    done, total = [], len(runs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = set()
        while queue or waiting or running:
            # Release the benches whose code is now known
            for run in list(waiting):
                source = next((other for other in done if other.bench == CALIBRATED and other.corner == run.corner), None)
                if source is not None:
                    waiting.remove(run)
                    if source.calibrated is None:
                        run.fail(f"the {CALIBRATED} bench gave no calibrated code at {run.corner}")
                        done.append(run)
                        print(f"crossings: {run.bench} at {run.corner} skipped, no calibrated code", flush=True)
                    else:
                        run.code = source.calibrated
                        queue.append(run)
            if not queue and not running and waiting:
                for run in waiting:
                    run.fail(f"the {CALIBRATED} bench was not run at {run.corner}")
                done.extend(waiting)
                waiting = []

            # Keep the pool full
            while queue and len(running) < jobs:
                run = queue.pop(0)
                print(f"crossings: starting {run.bench} at {run.corner}" + f" (code {run.code})" * (run.code is not None), flush=True)
                running.add(pool.submit(run.execute))
            if not running:
                continue
            finished, running = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                run = future.result()
                done.append(run)
                summary = ", ".join(f"{row['name']} {status}" for row in run.rows for _, status, _ in [judge(row, run)])
                print(f"crossings: [{len(done)}/{total}] {run.bench} at {run.corner} in {run.seconds:.0f} s, "
                      f"{run.cpu:.0f} s CPU: {summary}", flush=True)
    return done


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def hours(seconds):
    if seconds >= 5400:
        return f"{seconds / 3600:.1f} hours"
    return f"{seconds / 60:.0f} minute" + "s" * (round(seconds / 60) != 1)


def rst_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for entries in [header] + body:
        lines += [f"   * - {entries[0]}"] + [f"     - {entry}" for entry in entries[1:]]
    return lines + [""]


def describe(corner):
    params = corner.get("params", {})
    return [f"``{corner['name']}``", corner["process"], str(corner["vdd"]), str(params.get("vddh", "none")),
            str(params.get("vssh", "none")), str(corner["temp"]), corner.get("res", "typ")]


def document(found, rows, runs, left, hold_benches, record):
    by_key = {(run.bench, run.corner): run for run in runs}
    names = [corner["name"] for _, corner in found]
    lines = [".. Generated by benches/crossings.py from the run named below; rerun it with ``make crossings``.", "",
             "Crossings", "=========", ""]
    lines += [
        "The sign-off corners pair each process with one set of supplies, one temperature and one corner of the",
        "passives. The slow transistors run with the low supplies and the low resistors and capacitors, and the",
        "fast ones with the high supplies and the high resistors and capacitors. The crossings below are the",
        "combinations that this pairing leaves out, so you can see where a row's margin rests on it. Every row",
        "keeps the limit of the specification. The crossings are not part of sign-off, and no continuous",
        "integration job runs them.", ""]

    # The run
    lines += ["Run", "---", ""]
    state = f"commit {record['commit']}" + " with uncommitted changes" * bool(record["changed"])
    lines += [
        f"The figures come from one run of ``make crossings`` at {state} on {record['date']}, with the sign-off",
        f"configuration's netlists (the drawn channel extracted where it has a layout) and without mismatch. Each",
        f"bench of a row ran once at each crossing, {len(runs)} runs in all, which",
        f"took {hours(record['cpu'])} of CPU time ({hours(record['wall'])} on {record['jobs']} cores)."]
    if hold_benches:
        lines += [f"The benches {', '.join(sorted(hold_benches))} take the hold code as a parameter, and are given the code",
                  "that the whole-mux bench reached at the same crossing. Every other bench calibrates through the logic."]
    else:
        lines += ["Every bench reaches its hold code through the logic's calibration, as the chip does at enable."]
    lines.append("")

    # The crossings
    lines += ["Conditions", "----------", ""]
    lines += rst_table("Crossings", ["Crossing", "Transistors", "VDDL (V)", "VDDH (V)", "VSSH (V)", "Temperature (C)", "Resistors and capacitors"],
                       [describe(corner) for _, corner in found])

    # Figures, a table for each group
    lines += ["Figures", "-------", ""]
    lines += ["Each cell gives the row's figure at that crossing and whether it meets the limit. A stretch row is a",
              "goal beyond the specification. A check that gave no figure is marked as an error, with its reason",
              "under the tables.", ""]
    errors, misses = [], {}
    for group, title in GROUPS.items():
        members = [corner["name"] for kind, corner in found if kind == group]
        if not members:
            continue
        body = []
        for row in rows:
            entries = [f"``{row['name']}``" + " (stretch)" * bool(row.get("stretch")), limit(row)]
            for name in members:
                value, status, error = judge(row, by_key[(row["figure"].rpartition(".")[0], name)])
                if status == "error":
                    errors.append((row["name"], name, error))
                    entries.append(f"error [{len(errors)}]")
                    continue
                if status == "missed":
                    misses.setdefault(row["name"], []).append((name, value))
                entries.append(f"{number(value)} {status}")
            body.append(entries)
        lines += rst_table(title, ["Row", "Limit", *[f"``{name}``" for name in members]], body)

    # Misses in words
    lines += ["Misses", "------", ""]
    if misses:
        lines += ["These rows miss their limit at some crossing:", ""]
        for row in rows:
            if row["name"] not in misses:
                continue
            where = misses[row["name"]]
            worst_place, worst = min(where, key=lambda pair: margin(row, pair[1]))
            places = "every crossing" if len(where) == len(names) else ", ".join(f"``{name}``" for name, _ in where)
            reach = "down to" if "min" in row and worst < row["min"] else "up to"
            unit = f" {row['unit']}" if row.get("unit") else ""
            stretch = " It is a stretch row." if row.get("stretch") else ""
            lines.append(f"- ``{row['name']}`` ({limit(row)}) is missed at {places}, {reach} {number(worst)}{unit} "
                         f"at ``{worst_place}``.{stretch}")
        lines.append("")
    else:
        lines += ["Every row meets its limit at every crossing.", ""]
    for row in rows:
        if row.get("corners"):
            lines += [f"The specification states ``{row['name']}`` at {', '.join(row['corners'])} only, so at the crossings "
                      "it is shown against the same limit for comparison.", ""]

    # Errors in words
    lines += ["Errors", "------", ""]
    if errors:
        lines += ["These checks could not give a figure, so they count as neither met nor missed:", ""]
        lines += [f"{index}. ``{row}`` at ``{corner}``: {error}" for index, (row, corner, error) in enumerate(errors, 1)]
        lines.append("")
    else:
        lines += ["Every run gave its figures.", ""]

    # Calibrated codes
    codes = [(name, by_key[(CALIBRATED, name)].calibrated) for name in names if (CALIBRATED, name) in by_key]
    if codes:
        lines += ["Calibrated codes", "----------------", ""]
        lines += ["The hold code that the logic's calibration reached in the whole-mux bench at each crossing:", ""]
        lines += rst_table("Hold code", ["Crossing", "Code"], [[f"``{name}``", "none (error)" if code is None else str(code)] for name, code in codes])

    # Rows left out
    if left:
        lines += ["Rows left out", "-------------", ""]
        lines += rst_table("Rows that the crossings leave out", ["Rows", "Reason"],
                           [[", ".join(f"``{name}``" for name in names_left), reason] for reason, names_left in left.items()])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Runs the specification's rows at the crossings of the sign-off corners.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time")
    parser.add_argument("--crossing", action="append", default=[], help="only this crossing; the document is not written")
    parser.add_argument("--bench", action="append", default=[], help="only this bench; the document is not written")
    parser.add_argument("--rewrite", action="store_true", help="write the document again from the last whole run, without simulating")
    args = parser.parse_args()
    os.chdir(ROOT)
    started = datetime.datetime.now()
    clock = time.monotonic()
    try:
        config = load(CONFIG)
        found = crossings(config.get("corner", []))
        rows, benches, left = chosen_rows(config)
        measured = {row["figure"].rpartition(".")[0] for row in rows}
        hold_benches = {name for name in measured if uses_hold_code(benches[name])}
    except (CrossingError, KeyError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    # One run for each bench and crossing, the calibrated bench first
    order = list(dict.fromkeys(row["figure"].rpartition(".")[0] for row in rows))
    if CALIBRATED in order or hold_benches:
        order = [CALIBRATED] + [bench for bench in order if bench != CALIBRATED]
    wanted = set(args.bench) | ({CALIBRATED} if hold_benches & set(args.bench) else set())
    runs = [Run(bench, corner["name"], [row for row in rows if row["figure"].rpartition(".")[0] == bench])
            for bench in order for _, corner in found
            if (not wanted or bench in wanted) and (not args.crossing or corner["name"] in args.crossing)]
    if not runs:
        print("crossings: nothing to run", file=sys.stderr)
        return 2

    # Rewrite the document from the folders of the last whole run
    if args.rewrite:
        try:
            record = json.loads((WORK / "record.json").read_text())
        except (OSError, ValueError) as error:
            print(f"crossings: no record of a whole run to rewrite from: {error}", file=sys.stderr)
            return 2
        kept = {(entry["bench"], entry["corner"]): entry for entry in record["runs"]}
        if missing := [f"{run.bench} at {run.corner}" for run in runs if (run.bench, run.corner) not in kept]:
            print(f"crossings: the last whole run lacks {', '.join(missing)}", file=sys.stderr)
            return 2
        for run in runs:
            entry = kept[(run.bench, run.corner)]
            run.code, run.returncode, run.seconds, run.cpu = entry["code"], entry["returncode"], entry["seconds"], entry["cpu"]
            run.faults = dict(entry.get("faults", {}))
            if run.returncode is not None:
                run.read()
        DOCUMENT.write_text(document(found, rows, runs, left, hold_benches, record))
        print(f"crossings: wrote {DOCUMENT} again from the run at commit {record['commit']}")
        return 0

    # Configuration of the crossings, checked before any run
    write_configuration(found, WORK / "crossings.toml")
    checked = subprocess.run(["signoff", "validate", str(WORK / "crossings.toml")], capture_output=True, text=True)
    if checked.returncode != 0:
        print(f"crossings: the configuration of the crossings is not valid: {(checked.stdout + checked.stderr).strip()}", file=sys.stderr)
        return 2
    print(f"crossings: {len(found)} crossings: {', '.join(corner['name'] for _, corner in found)}", flush=True)

    # Simulate
    record = {"commit": git("rev-parse", "--short", "HEAD") or "unknown",
              "changed": bool(git("status", "--porcelain", "--untracked-files=no")), "date": f"{started:%Y-%m-%d}"}
    print(f"crossings: {len(runs)} runs of {len(rows)} rows, {args.jobs} at a time", flush=True)
    runs = schedule(runs, hold_benches, max(1, args.jobs))
    cpu = sum(getattr(resource.getrusage(who), part) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for part in ("ru_utime", "ru_stime"))
    wall = time.monotonic() - clock
    record |= {"cpu": round(cpu), "wall": round(wall), "jobs": args.jobs, "runs": [run.as_record() for run in runs]}

    # Document, only from a whole run
    if args.crossing or args.bench:
        print("crossings: part of the crossings was run, so the document was left as it was")
    else:
        (WORK / "record.json").write_text(json.dumps(record, indent=1) + "\n")
        DOCUMENT.write_text(document(found, rows, runs, left, hold_benches, record))
        print(f"crossings: wrote {DOCUMENT}")
    errors = sum(judge(row, run)[1] == "error" for run in runs for row in run.rows)
    missed = sum(judge(row, run)[1] == "missed" for run in runs for row in run.rows)
    print(f"crossings: {missed} missed and {errors} errors among {sum(len(run.rows) for run in runs)} figures")
    print(f"crossings: CPU time {cpu:.0f} s ({hours(cpu)}), wall time {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
