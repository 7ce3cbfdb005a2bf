"""Mismatch record at the fast corners, doc/mismatch_corners.rst, from the runs of make mismatch-corners"""

import csv
import re
import statistics
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import CONFIGURATION, limit_text, rows_of  # noqa: E402

DOCUMENT = Path("doc/mismatch_corners.rst")
BENCH = "vgs"
# Row of each figure, and the side of the mean that the row's limit lies on
ROWS = {"vgs_min_v": ("vgs_settled_mismatch", -1), "vgs_peak_v": ("vgs_peak_mismatch", 1)}
NOMINAL_ROWS = {"vgs_min_v": "vgs_settled", "vgs_peak_v": "vgs_peak"}
AGREEMENT = 1e-5


class RecordError(Exception):
    pass


def spec_rows():
    """The mismatch rows of the configuration, by name."""
    rows = {row["name"]: row for row in rows_of(CONFIGURATION)}
    for name, _ in ROWS.values():
        if name not in rows or "samples" not in rows[name]:
            raise RecordError(f"{CONFIGURATION} has no row {name} with samples")
    return rows


def read_values(run):
    """{row: {where: value}} from a run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"can't read {path}: {error}") from None
    found = defaultdict(dict)
    for record in records:
        found[record["row"]][record["where"]] = float(record["value"])
    return found


def printed(log, name):
    """The one value that a run's log prints under the name."""
    try:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text())
    except OSError:
        raise RecordError(f"{log} is missing") from None
    if len(found) != 1:
        raise RecordError(f"{log} prints {name} {len(found)} times")
    return float(found[0])


def spread(values):
    """Least, greatest, mean and standard deviation (n - 1) of the samples."""
    return {"min": min(values), "max": max(values), "mean": statistics.mean(values), "sigma": statistics.stdev(values),
            "count": len(values)}


def sample_values(values, row, corner, count):
    """{seed: value} of a mismatch row at a corner, with every one of its samples present."""
    found = {}
    for where, value in values.get(row, {}).items():
        match = re.fullmatch(rf"{corner} sample (\d+)", where)
        if match:
            found[int(match[1])] = value
    if sorted(found) != list(range(1, count + 1)):
        raise RecordError(f"{row} at {corner} has samples {sorted(found)}, not 1 to {count}")
    return found


def figures_of(values, corner, rows):
    """{figure: samples, nominal value and spread} of both rows at a corner, from a run's values."""
    count = rows[ROWS["vgs_min_v"][0]]["samples"]
    figures = {}
    for figure, (row, _) in ROWS.items():
        samples = sample_values(values, row, corner, count)
        nominal = values.get(NOMINAL_ROWS[figure], {}).get(corner)
        if nominal is None:
            raise RecordError(f"no {NOMINAL_ROWS[figure]} at {corner}")
        figures[figure] = {"samples": samples, "nominal": nominal, **spread(list(samples.values()))}
    return figures


def corner_record(run, corner, rows):
    """Figures of one corner: each mismatch row's samples, the nominal run and the calibrated codes."""
    figures = figures_of(read_values(run), corner, rows)
    count = rows[ROWS["vgs_min_v"][0]]["samples"]
    logs = {seed: run / "spec" / BENCH / f"{corner}_sample_{seed}" / "run.log" for seed in range(1, count + 1)}

    # The values that signoff judged must be the ones that each sample's log printed
    for figure, numbers in figures.items():
        for seed, value in numbers["samples"].items():
            logged = printed(logs[seed], figure)
            if abs(logged - value) > AGREEMENT * max(1.0, abs(value)):
                raise RecordError(f"{figure} of {corner} sample {seed} is {value} in values.csv and {logged} in its log")
    return {"corner": corner, "run": run, "figures": figures,
            "codes": {seed: int(printed(log, "code")) for seed, log in logs.items()},
            "nominal_code": int(printed(run / "spec" / BENCH / corner / "run.log", "code"))}


def corners_of(run):
    """The corners whose mismatch samples a run holds."""
    values = read_values(run)
    found = {re.sub(r" sample \d+$", "", where) for where in values.get(ROWS["vgs_min_v"][0], {})}
    if not found:
        raise RecordError(f"{run} holds no sample of {ROWS['vgs_min_v'][0]}")
    return sorted(found)


def spread_table(records, rows, caption):
    """A list-table of both rows' spread at each corner of the records."""
    out = [f".. list-table:: {caption}", "   :header-rows: 1", "",
           "   * - Row", "     - Corner", "     - Limit", "     - No mismatch", "     - Min", "     - Max", "     - Mean",
           "     - Sigma", "     - 3 sigma bound", "     - Worst seed"]
    for figure, (name, side) in ROWS.items():
        for record in records:
            numbers = record["figures"][figure]
            bound = numbers["mean"] + side * 3 * numbers["sigma"]
            worst = (max if side > 0 else min)(numbers["samples"], key=numbers["samples"].get)
            cells = [name, record["corner"], limit_text(rows[name]), f"{numbers['nominal']:.4f}", f"{numbers['min']:.4f}",
                     f"{numbers['max']:.4f}", f"{numbers['mean']:.4f}", f"{numbers['sigma']:.4f}", f"{bound:.4f}",
                     str(worst)]
            out += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return out


def page(records, commit, rows):
    count = rows[ROWS["vgs_min_v"][0]]["samples"]
    names = [record["corner"] for record in records]
    corners = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    out = [f".. Generated by doc/mismatch_corners.py from the runs named below; rerun it with ``make mismatch-corners``.", "",
           "Mismatch at the fast corners", "============================", ""]
    text = (f"The rows vgs_settled_mismatch and vgs_peak_mismatch run the vgs bench (``benches/vgs.sp``) over {count} "
            "mismatch seeds, and the sign-off run holds them at tt only. This record runs the same bench at the fast "
            "corners, where the settled and the peak V_GS of the corners themselves lie nearest their limits. Every "
            "figure below comes from ``signoff sim signoff/trugate_mux.toml vgs --corner CORNER --samples "
            f"{count}`` at commit {commit}, at {corners}, with seeds 1 to {count} (sample k takes seed k) and the "
            "channel extracted from its layout (capacitance only). The settled figure is vgs_min_v, the least of the "
            "three settled V_GS at 0, 2 and 4 V in, and the peak is vgs_peak_v over every edge. Sigma is the sample "
            "standard deviation. The bound is the mean less three sigma for the settled figure and the mean plus "
            "three sigma for the peak, and the column \"No mismatch\" is the corner's own run without mismatch.")
    out += [textwrap.fill(text, 110), ""]
    out += spread_table(records, rows, "Switch V_GS over mismatch (V)")
    out += ["", "Calibrated code", "---------------", "",
            "The code that the successive-approximation search found at the end of calibration in each run.", "",
            ".. list-table:: Calibrated DAC code", "   :header-rows: 1", "",
            "   * - Corner", "     - No mismatch", "     - Least over the seeds", "     - Greatest over the seeds",
            "     - Seeds by code"]
    for record in records:
        codes = record["codes"]
        tally = defaultdict(int)
        for code in codes.values():
            tally[code] += 1
        listed = ", ".join(f"{code}: {tally[code]}" for code in sorted(tally))
        out += [f"   * - {record['corner']}", f"     - {record['nominal_code']}", f"     - {min(codes.values())}",
                f"     - {max(codes.values())}", f"     - {listed}"]

    # Every seed
    out += ["", "Every seed", "----------", "", ".. list-table:: Settled V_GS, peak V_GS (V) and code of each seed",
            "   :header-rows: 1", "", "   * - Seed"]
    for record in records:
        out += [f"     - {record['corner']} settled", f"     - {record['corner']} peak", f"     - {record['corner']} code"]
    for seed in range(1, count + 1):
        cells = [str(seed)]
        for record in records:
            cells += [f"{record['figures'][figure]['samples'][seed]:.4f}" for figure in ROWS] + [str(record["codes"][seed])]
        out += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: mismatch_corners.py COMMIT RUN [RUN ...]")
    commit, runs = sys.argv[1], [Path(path) for path in sys.argv[2:]]
    try:
        rows = spec_rows()
        records = []
        for run in runs:
            for corner in corners_of(run):
                print(f"mismatch-corners: reading {corner} in {run}")
                records.append(corner_record(run, corner, rows))
    except RecordError as error:
        raise SystemExit(f"mismatch-corners: {error}")
    DOCUMENT.write_text(page(records, commit, rows))
    print(f"mismatch-corners: {DOCUMENT} written")


if __name__ == "__main__":
    main()
