"""Cases for the coupling table of the drawn channel."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import couplings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "couplings"


def rows():
    return {name: (each, total) for name, each, total in couplings.table((CASES / "small.spice").read_text())}


def test_parallel_capacitors_add_in_either_order():
    each, total = rows()["DFN"]
    assert each["G"] == pytest.approx(11.9)
    assert each["S"] == 0.0
    assert total == pytest.approx(11.9)


def test_each_quiet_node_is_its_own_column():
    each, total = rows()["T"]
    assert each == pytest.approx({"G": 0.0, "S": 2.5, "B": 0.0, "BP": 3.6})
    assert total == pytest.approx(6.1)


def test_units():
    assert couplings.value("3.4f") == pytest.approx(3.4e-15)
    assert couplings.value("2e-12") == pytest.approx(2e-12)
    with pytest.raises(couplings.CouplingError):
        couplings.value("many")


def test_missing_node_fails():
    text = (CASES / "small.spice").read_text().replace("xon_dfn", "xon_other")
    with pytest.raises(couplings.CouplingError):
        couplings.table(text)


def test_garbled_capacitor_fails():
    text = (CASES / "small.spice").read_text().replace("C4 VDDH xon_t 7e-15", "C4 VDDH xon_t")
    with pytest.raises(couplings.CouplingError):
        couplings.table(text)
