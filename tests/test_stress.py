"""Cases for the stress bench's netlist reading and rating checks."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "stress"


def read(name):
    return (CASES / name).read_text()


def test_devices_get_ngspice_node_names():
    subcircuits = stress.read_subcircuits([read("cells.spice")])
    found = {path: (model, nodes) for path, model, nodes in stress.devices(subcircuits, stress.top_instances(read("top.spice")))}
    # A port takes the parent's node, an inner node takes the instance path, ground stays ground
    model, nodes = found["xtop.xa.xm1"]
    assert model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert nodes == {"d": "xtop.mid", "g": "in", "s": "xtop.xa.inner", "b": "0"}
    model, nodes = found["xtop.xb.xm2"]
    assert model == "sky130_fd_pr__pfet_01v8"
    assert nodes == {"d": "out", "g": "xtop.mid", "s": "vdd", "b": "vdd"}
    assert len(found) == 3


def test_wrong_node_count_and_unknown_cell_fail():
    subcircuits = stress.read_subcircuits([read("cells.spice")])
    with pytest.raises(stress.StressError):
        list(stress.devices(subcircuits, [("xbad", ["a", "b"], "half")]))
    with pytest.raises(stress.StressError):
        list(stress.devices(subcircuits, [("xbad", ["a"], "nosuchcell")]))


def test_ratings_by_family():
    assert stress.family("sky130_fd_pr__nfet_g5v0d10v5") == "g5v0d10v5"
    assert stress.family("sky130_fd_pr__nfet_01v8_lvt") == "01v8"
    with pytest.raises(stress.StressError):
        stress.family("sky130_fd_pr__nfet_20v0")


def traces(table):
    return lambda node: np.array(table[node], dtype=float)


def test_margin_takes_the_worst_rating_and_sign():
    nodes = {"d": "a", "g": "b", "s": "c", "b": "w"}
    # V_GS reaches 5.0 V (0.5 V margin), V_DS 9.0 V (1.5 V margin), junctions reverse-biased by 1 V or more
    table = {"a": [9.0, 2.0], "b": [5.0, 0.0], "c": [0.0, 0.0], "w": [-1.0, -1.0]}
    [(path, model, margin, rating)] = stress.margins([("xm1", "sky130_fd_pr__nfet_g5v0d10v5", nodes)], traces(table))
    assert (margin, rating) == (pytest.approx(0.5), "gs")
    # The same magnitude with the other sign gives the same margin
    table["b"] = [0.0, -5.0]
    [(_, _, margin, rating)] = stress.margins([("xm1", "sky130_fd_pr__nfet_g5v0d10v5", nodes)], traces(table))
    assert (margin, rating) == (pytest.approx(0.5), "gs")


def test_margin_sees_forward_bias_of_each_kind():
    nfet = {"d": "a", "g": "b", "s": "c", "b": "w"}
    table = {"a": [0.0, -0.5], "b": [0.0, 0.0], "c": [0.0, 0.0], "w": [0.0, 0.0], "0": [0.0, 0.0]}
    # The nfet's drain 0.5 V below its p body: 0.2 V past the 0.3 V limit
    [(_, _, margin, rating)] = stress.margins([("xm1", "sky130_fd_pr__nfet_g5v0d10v5", nfet)], traces(table))
    assert (margin, rating) == (pytest.approx(-0.2), "d junction")
    # The same voltages on a pfet reverse-bias its drain; its n-well at 0 V is no forward bias
    [(_, _, margin, _)] = stress.margins([("xm2", "sky130_fd_pr__pfet_g5v0d10v5", nfet)], traces(table))
    assert margin > 0
    # A pfet whose n-well falls 0.4 V below the substrate
    table["w"] = [0.0, -0.4]
    table["a"] = [0.0, -0.4]
    table["c"] = [0.0, -0.4]
    [(_, _, margin, rating)] = stress.margins([("xm2", "sky130_fd_pr__pfet_g5v0d10v5", nfet)], traces(table))
    assert (margin, rating) == (pytest.approx(-0.1), "n-well")


def test_thin_devices_are_held_on_every_pair():
    nodes = {"d": "a", "g": "b", "s": "c", "b": "c"}
    table = {"a": [0.0, 0.0], "b": [2.1, 0.0], "c": [0.0, 0.0], "0": [0.0, 0.0]}
    [(_, _, margin, rating)] = stress.margins([("xm3", "sky130_fd_pr__nfet_01v8_lvt", nodes)], traces(table))
    assert margin == pytest.approx(1.98 - 2.1)
    assert rating in ("gs", "gd", "gb")


def write_raw(path, names, rows, points=None, flags="real"):
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: {len(names)}\n"
              f"No. Points: {points if points is not None else len(rows)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_read_raw_known_values(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "b"], [[0.0, 1.0, 2.0], [1e-9, 3.0, -4.0]])
    names, data = stress.read_raw(tmp_path / "run.raw")
    assert names == ["time", "v(a)", "b"]
    assert data.shape == (2, 3)
    assert data[1, 2] == -4.0


def test_read_raw_refuses_bad_files(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "complex.raw", ["time", "v(a)"], [[0.0, 1.0]], flags="complex")
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "complex.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\nValues:\n 0 0 1\n")
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "text.raw")


def test_comments_continuations_and_control_blocks():
    lines = stress.logical_lines("* title\nxa 1 2\n+ 3 cell w=1\n.control\nxb 4 5 other\n.endc\nxc 6 7 cell ; note\n")
    assert lines == ["xa 1 2 3 cell w=1", "xc 6 7 cell"]


def test_top_instances_skip_subcircuit_bodies():
    found = stress.top_instances(read("cells.spice") + read("top.spice"))
    assert found == [("xtop", ["in", "out", "vdd"], "top")]


def test_inline_reads_nested_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "leaf.spice").write_text("r1 a b 1k\n")
    (tmp_path / "middle.spice").write_text(".include sub/leaf.spice\nr2 b c 1k\n")
    (tmp_path / "deck.sp").write_text("* title\n.include middle.spice\n")
    read = []
    text = stress.inline(tmp_path / "deck.sp", read)
    assert "r1 a b 1k" in text and "r2 b c 1k" in text and ".include" not in text
    assert len(read) == 3


def test_rated_instances_are_the_ip_tops():
    body = ("xctrl clk en sel0 cmp_out vddl 0 trugate_ctrl_cosim\n"
            "xmux tap0 tap1 out vref ibias en0 en1 vddh vssh vddl 0 trugate_two\n"
            "xbuf a 0 0 vddl vddl b sky130_fd_sc_hd__buf_2\n")
    assert [name for name, _, _ in stress.rated_instances(body)] == ["xmux"]
    with pytest.raises(stress.StressError):
        stress.rated_instances("xctrl clk en vddl 0 trugate_ctrl_cosim\n")


def test_corner_params_are_stated_again():
    header = ".include models.spice\n.temp -20\n.param vdd=1.98\n.param vddh=8.3\n.param vssh=-1.6\n"
    assert stress.corner_params(header) == [".param vdd=1.98", ".param vddh=8.3", ".param vssh=-1.6"]
    with pytest.raises(stress.StressError):
        stress.corner_params(".include models.spice\n.param vddh=8.3\n")
    with pytest.raises(stress.StressError):
        stress.corner_params("")


def test_margin_does_not_depend_on_the_order_of_drain_and_source():
    table = {"a": [9.0, 2.0], "b": [5.0, 0.0], "c": [0.0, 0.0], "w": [10.0, 10.0], "0": [0.0, 0.0]}
    drawn = {"d": "a", "g": "b", "s": "c", "b": "w"}
    extracted = {"d": "c", "g": "b", "s": "a", "b": "w"}
    for model in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"):
        [(_, _, first, _)] = stress.margins([("xm1", model, drawn)], traces(table))
        [(_, _, second, _)] = stress.margins([("xm1", model, extracted)], traces(table))
        assert first == pytest.approx(second)
