"""Results table of the README, from a sign-off run's spec/values.csv."""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CONFIGURATION = Path("signoff/trugate_mux.toml")


def rows_of(path):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    data = tomllib.loads(path.read_text())
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(Path(included))
    return rows + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def worst(row, values):
    """The value that sits closest to the row's limit, with where it was found."""
    if "min" in row:
        return min(values, key=lambda item: item[1])
    return max(values, key=lambda item: item[1])


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/trugate_mux")
    measured = defaultdict(list)
    sources = defaultdict(set)
    with open(run / "spec" / "values.csv", newline="") as table:
        for record in csv.DictReader(table):
            measured[record["row"]].append((record["where"], float(record["value"])))
            sources[record["row"]].add(record["netlist"])

    # Print one line for each row, unmeasured rows included
    print("| Row | Limit | At tt | Worst, where | Status | Netlist |")
    print("|---|---|---|---|---|---|")
    for row in rows_of(CONFIGURATION):
        name = row["name"]
        values = measured.get(name)
        if not values:
            print(f"| {name} | {limit_text(row)} | none | none | not measured | none |")
            continue
        typical = [value for where, value in values if where == "tt"]
        where, value = worst(row, values)
        met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
        typical_text = f"{typical[0]:.4g}" if typical else "none"
        print(f"| {name} | {limit_text(row)} | {typical_text} | {value:.4g}, {where} | {status} | "
              f"{', '.join(sorted(sources[name]))} |")


if __name__ == "__main__":
    main()
