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


def test_seconds_reads_spice_times():
    assert stress.seconds("82u") == pytest.approx(82e-6)
    assert stress.seconds("50n") == pytest.approx(50e-9)
    assert stress.seconds("1.5e-6") == pytest.approx(1.5e-6)
    assert stress.seconds("2ms") == pytest.approx(2e-3)
    with pytest.raises(stress.StressError):
        stress.seconds("82x")
    with pytest.raises(stress.StressError):
        stress.seconds("")


def test_param_values_keep_plain_numbers():
    lines = [".param vdd=1.62", ".param vddh=7.7 vssh=-1.4", ".param ibias=1e-06", ".param other={vdd*2}"]
    assert stress.param_values(lines) == {"vdd": 1.62, "vddh": 7.7, "vssh": -1.4, "ibias": 1e-6}
    assert stress.param_values([]) == {}


def test_calibrated_code_from_the_switching_deck():
    assert stress.calibrated_code("cal_done_s = 6.35e-05\ncode = 8.0000000000e+00\n") == 8
    assert stress.calibrated_code("code = 0\n") == 0
    for output in ("", "calibrated code = 8\n", "code = 8.5\n", "code = 16\n", "code = -1\n", "code = nan\n",
                   "code = garbage\n"):
        with pytest.raises(stress.StressError):
            stress.calibrated_code(output)


def test_loaded_code_leaves_room_for_a_step():
    assert [stress.loaded_code(code) for code in (0, 1, 8, 14, 15)] == [1, 1, 8, 14, 14]


def test_crossings_interpolate_and_give_the_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert stress.crossings(time, values, 0.5) == [(pytest.approx(0.25), 1), (pytest.approx(2.75), -1)]
    assert stress.edges(time, values, 0.5, -1) == [pytest.approx(2.75)]
    assert stress.edges(time, values, 0.5, 1, after=1.0) == []
    assert stress.crossings(time, np.zeros(4), 0.5) == []


# Logic traces for the event checks, with 1 ns edges between 0 and 1.8 V
HIGH = 1.8
LEVEL = 0.9


def logic(time, changes, initial=0.0):
    """A trace at the initial level that moves to each (time, level) over 1 ns."""
    xs, ys = [0.0], [initial]
    for at, level in changes:
        xs += [at, at + 1e-9]
        ys += [ys[-1], level]
    xs.append(time[-1] + 1.0)
    ys.append(ys[-1])
    return np.interp(time, xs, ys)


def grid(stop, changes):
    marks = np.array(sorted({at for trace in changes.values() for at, _ in trace}))
    return np.unique(np.concatenate([np.linspace(0.0, stop, 2001), marks, marks + 0.5e-9, marks + 1e-9]))


def code_changes(steps):
    """Bit changes, LSB first, of a list of (time, code) steps from code 0."""
    changes, code = {f"dac{bit}": [] for bit in range(4)}, 0
    for at, new in steps:
        for bit in range(4):
            if (code ^ new) >> bit & 1:
                # Skew the bits by 2 ns, as buffers of unequal load would
                changes[f"dac{bit}"].append((at + 2e-9 * bit, HIGH * (new >> bit & 1)))
        code = new
    return changes


def tracer(stop, changes):
    time = grid(stop, changes)
    table = {node: logic(time, trace) for node, trace in changes.items()}
    return time, lambda node: table[node]


def wake_run(step_at=534.5e-6, codes=((3.5e-6, 8), (534.5e-6, 7)), wakes=((515.5e-6, 533.5e-6),)):
    changes = {"cal_done": [(3.5e-6, HIGH)],
               "ch_en0": [(5e-6, HIGH), (step_at, 0.0), (537e-6, HIGH)],
               "rep_en": [edge for start, end in wakes for edge in ((start, HIGH), (end, 0.0))],
               **code_changes(codes)}
    return tracer(540e-6, changes)


def test_code_steps_join_skewed_bits():
    time, trace = wake_run()
    bits = [trace(f"dac{bit}") for bit in range(4)]
    assert stress.code_at(time, bits, 100e-6, LEVEL) == 8
    steps = stress.code_steps(time, bits, LEVEL)
    assert [(before, after) for _, before, after in steps] == [(0, 8), (8, 7)]
    assert steps[1][0] == pytest.approx(534.5e-6, abs=1e-9)
    assert stress.code_steps(time, bits, LEVEL, after=4e-6) == [steps[1]]


def test_wake_check_finds_the_step_at_the_select_edge():
    time, trace = wake_run()
    found = stress.check_wake(time, trace, LEVEL, 8)
    assert "code 8 to 7" in found and "534.500 us" in found


def test_wake_check_fails_without_its_events():
    # The loaded code is not the one shown
    time, trace = wake_run()
    with pytest.raises(stress.StressError):
        stress.check_wake(time, trace, LEVEL, 9)
    # No step, a step of two codes, a step away from a select edge, a step before the wake ends
    for codes in (((3.5e-6, 8),), ((3.5e-6, 8), (534.5e-6, 10)), ((3.5e-6, 8), (535e-6, 7)),
                  ((3.5e-6, 8), (520e-6, 7))):
        time, trace = wake_run(codes=codes)
        with pytest.raises(stress.StressError):
            stress.check_wake(time, trace, LEVEL, 8)
    # No wake, or two
    for wakes in ((), ((100e-6, 118e-6), (515.5e-6, 533.5e-6))):
        time, trace = wake_run(wakes=wakes)
        with pytest.raises(stress.StressError):
            stress.check_wake(time, trace, LEVEL, 8)
    # A trace that the run lacks
    time, trace = wake_run()
    with pytest.raises(KeyError):
        stress.check_wake(time, lambda node: {"cal_done": trace("cal_done")}[node], LEVEL, 8)


def en_drop_run(drop_at=8.2e-6, off_at=8.202e-6, reset_at=8.202e-6):
    changes = {"en": [(2e-6, HIGH), (drop_at, 0.0)],
               "cal_done": [(3.5e-6, HIGH), (reset_at, 0.0)],
               "ch_en0": [(5e-6, HIGH), (off_at, 0.0)],
               **code_changes(((3.5e-6, 12), (reset_at, 0)))}
    return tracer(13e-6, changes)


def test_en_drop_check():
    time, trace = en_drop_run()
    assert "EN fell at 8.20 us" in stress.check_en_drop(time, trace, LEVEL, 12)
    # Channel 0 off well before EN falls, or CAL_DONE held
    for run in (en_drop_run(off_at=7e-6), en_drop_run(reset_at=9e-6)):
        with pytest.raises(stress.StressError):
            stress.check_en_drop(*run, LEVEL, 12)
    # EN never falls
    time, trace = en_drop_run(drop_at=20e-6)
    with pytest.raises(stress.StressError):
        stress.check_en_drop(time, trace, LEVEL, 12)


def test_powerup_check_holds_the_order():
    finals = {"vddl": 1.62, "vddh": 7.7, "vssh": -1.4}
    changes = {"vddl": [(30e-6, 1.62)], "vddh": [(0.0, 7.7)], "vssh": [(0.0, -1.4)]}
    time, trace = tracer(50e-6, changes)
    found = stress.check_powerup(time, trace, stress.POWERUP_ORDERS["powerup_vddl_last"], finals)
    assert found.endswith("then vddl at 30.0 us")
    with pytest.raises(stress.StressError):
        stress.check_powerup(time, trace, stress.POWERUP_ORDERS["powerup_vddl_first"], finals)
    # A supply short of its corner value at the end
    with pytest.raises(stress.StressError):
        stress.check_powerup(time, trace, stress.POWERUP_ORDERS["powerup_vddl_last"], dict(finals, vddh=8.3))


def test_read_run_checks_the_end_and_removes_the_file(tmp_path):
    deck = stress.Deck("en_drop", "benches/stress_en_drop.sp", "13u", "50n")
    raw = tmp_path / stress.raw_name(deck)
    write_raw(raw, ["time", "v(a)"], [[0.0, 1.0], [13e-6, 2.0]])
    time, trace = stress.read_run(tmp_path, deck)
    assert list(trace("a")) == [1.0, 2.0] and list(trace("0")) == [0.0, 0.0]
    assert not raw.exists()
    with pytest.raises(stress.StressError):
        trace("b")
    # A run that stopped early, and one without a time axis
    write_raw(raw, ["time", "v(a)"], [[0.0, 1.0], [12e-6, 2.0]])
    with pytest.raises(stress.StressError):
        stress.read_run(tmp_path, deck)
    write_raw(raw, ["v(a)"], [[1.0], [2.0]])
    with pytest.raises(stress.StressError):
        stress.read_run(tmp_path, deck)
