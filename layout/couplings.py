"""Coupling of the drawn channel's quiet nodes to its swinging ones, from an extracted netlist."""

import re
import sys
from pathlib import Path

QUIET = {"G": "g", "S": "s", "B": "xon_b", "BP": "xoff_bp"}
SWINGING = {"T": "xon_t", "N1": "xon_n1", "N2": "xon_n2", "N3": "xon_n3", "P1": "xon_p1", "P2": "xon_p2", "P3": "xon_p3",
            "PB": "xon_pb", "D": "xon_d", "DF": "xon_df", "DFN": "xon_dfn", "PG": "xon_pg", "PC": "xon_pc"}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


class CouplingError(Exception):
    pass


def value(text):
    """Farads from a SPICE number such as 1.2e-15 or 3.4f."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpan]?)", text.lower())
    if not match:
        raise CouplingError(f"can't read the value {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def couplings(text):
    """{(node, node): farads} of every capacitor in the netlist, nodes in lower case and sorted."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(("C", "c")):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise CouplingError(f"can't read the capacitor line: {line}")
        pair = tuple(sorted((match[1].lower(), match[2].lower())))
        found[pair] = found.get(pair, 0.0) + value(match[3])
    return found


def nodes(text):
    """Every node named on a device or capacitor line, in lower case."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XxCc":
            found.update(word.lower() for word in words[1:] if "=" not in word)
    return found


def table(text):
    """Rows of (swinging node, {quiet node: fF}, total fF)."""
    present = nodes(text)
    missing = [name for name, node in {**QUIET, **SWINGING}.items() if node not in present]
    if missing:
        raise CouplingError(f"the netlist has no node for {', '.join(missing)}")
    found = couplings(text)
    rows = []
    for name, node in SWINGING.items():
        each = {quiet: found.get(tuple(sorted((node, other))), 0.0) * 1e15 for quiet, other in QUIET.items()}
        rows.append((name, each, sum(each.values())))
    return rows


def main(path):
    try:
        text = Path(path).read_text()
        rows = table(text)
    except (OSError, CouplingError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    print(f"couplings: {len(rows)} nodes from {path}", file=sys.stderr)
    head = "| Node | " + " | ".join(f"to {name} (fF)" for name in QUIET) + " | Sum (fF) |"
    print(head)
    print("|" + "---|" * (len(QUIET) + 2))
    for name, each, total in rows:
        print(f"| {name} | " + " | ".join(f"{each[quiet]:.2f}" for quiet in QUIET) + f" | {total:.2f} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: couplings.py EXTRACTED_NETLIST", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
