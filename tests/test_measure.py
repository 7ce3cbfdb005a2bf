"""Known-answer cases for the bench measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import mux_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "measure"


def ramp_gate(time, rise, fall, high=3.0, low=-0.5, edge=20e-9):
    """A gate voltage that rises at rise and falls at fall, with linear edges."""
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return low + (high - low) * (up - down)


def rise_at(start, edge=20e-9):
    """Where ramp_gate's rising edge from start passes 0 V."""
    return start + edge / 7


def fall_at(start, edge=20e-9):
    return start + edge * 6 / 7


def test_crossings_finds_both_edges_in_order():
    time = np.linspace(0, 1e-6, 1001)
    found = measure.crossings(time, np.where(time < 0.2e-6, -1.0, np.where(time < 0.6e-6, 1.0, -1.0)))
    assert [way for _, way in found] == [1, -1]
    assert found[0][0] == pytest.approx(0.2e-6, abs=1e-9)
    assert found[1][0] == pytest.approx(0.6e-6, abs=1e-9)


def test_break_before_make_positive_gap():
    time = np.linspace(0, 4e-6, 40001)
    gates = {"a": ramp_gate(time, 0.1e-6, 1.0e-6), "b": ramp_gate(time, 1.5e-6, 3.0e-6)}
    gap = measure.break_before_make(time, gates, start=0.5e-6)
    assert gap == pytest.approx(rise_at(1.5e-6) - fall_at(1.0e-6), abs=1e-10)
    assert gap * 1e9 == pytest.approx(485.7, abs=0.1)


def test_break_before_make_overlap_is_negative():
    time = np.linspace(0, 4e-6, 40001)
    # b rises about 200 ns before a falls
    gates = {"a": ramp_gate(time, 0.1e-6, 2.0e-6), "b": ramp_gate(time, 1.8e-6, 3.5e-6)}
    gap = measure.break_before_make(time, gates, start=0.5e-6)
    assert gap == pytest.approx(rise_at(1.8e-6) - fall_at(2.0e-6), abs=1e-10)
    assert gap < -0.2e-6


def test_break_before_make_takes_the_least_gap_in_either_order():
    time = np.linspace(0, 6e-6, 60001)
    first = {"a": ramp_gate(time, 0.1e-6, 1.0e-6), "b": ramp_gate(time, 1.9e-6, 3.0e-6), "c": ramp_gate(time, 3.1e-6, 5.0e-6)}
    second = {"a": ramp_gate(time, 0.1e-6, 1.0e-6), "b": ramp_gate(time, 1.1e-6, 3.0e-6), "c": ramp_gate(time, 3.9e-6, 5.0e-6)}
    # The least gap is b after a in the second set, c after b in the first
    assert measure.break_before_make(time, first, start=0.5e-6) == pytest.approx(rise_at(3.1e-6) - fall_at(3.0e-6), abs=1e-10)
    assert measure.break_before_make(time, second, start=0.5e-6) == pytest.approx(rise_at(1.1e-6) - fall_at(1.0e-6), abs=1e-10)


def test_break_before_make_counts_an_unselected_channel():
    time = np.linspace(0, 4e-6, 40001)
    # c is never selected but pulses on while a is on
    gates = {"a": ramp_gate(time, 0.1e-6, 3.0e-6), "c": ramp_gate(time, 1.0e-6, 1.05e-6)}
    assert measure.break_before_make(time, gates, start=0.5e-6) < 0


def test_settle_errors_and_channel_count():
    time = np.linspace(0, 10e-6, 10001)
    out = np.where(time < 5e-6, 4.0 - 4.0 * np.exp(-time / 0.2e-6), 0.5 + 3.5 * np.exp(-(time - 5e-6) / 0.2e-6))
    errors = measure.settle_errors(time, out, [(0.0, 0, 4.0), (5e-6, 1, 0.5)], 2e-6)
    assert errors[0][1] == pytest.approx(-4.0 * np.exp(-10), rel=1e-3)
    assert errors[1][1] == pytest.approx(3.5 * np.exp(-10), rel=1e-3)
    assert measure.channels_within(errors, 1e-3, [0, 1]) == 2
    assert measure.channels_within(errors, 1e-5, [0, 1]) == 0
    with pytest.raises(measure.MeasureError):
        measure.channels_within(errors, 1e-3, [0, 1, 2])


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.2e-3, -0.7e-3]) == -0.7e-3
    assert measure.worst_magnitude([-0.7e-3, 0.2e-3]) == -0.7e-3
    assert measure.worst_magnitude([0.9e-3, -0.7e-3]) == 0.9e-3


def test_average_of_a_ramp():
    time = np.linspace(0, 1.0, 101)
    assert measure.average(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0.5, 2.0)


def test_load_table_rejects_bad_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "garbled.txt")
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "short_row.txt")
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "time_backwards.txt")


def test_figure_refuses_nan():
    assert measure.figure("x", 1.5) == "x = 1.5"
    with pytest.raises(measure.MeasureError):
        measure.figure("x", float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.figure("x", None)


def write_mux_case(path, settle_offset=0.0, overlap=False, dips=(), columns_left_out=()):
    """A synthetic mux run that follows the deck's select sequence. Each dip (start, volts) holds OUT at
    volts for 100 ns from start."""
    time = np.arange(60e-6, 96e-6, 2e-9)
    edges = [(64.5e-6, 0), (67.5e-6, 1), (70.5e-6, 0), (73.5e-6, 2), (76.5e-6, 3), (79.5e-6, 1),
             (82.5e-6, 0), (83.5e-6, 1), (84.5e-6, 0)]
    out = np.zeros_like(time)
    gates = {channel: np.full_like(time, -0.5) for channel in range(4)}
    for index, (edge, channel) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1] + 1e-9
        inside = (time >= edge) & (time < stop)
        out[inside] = mux_post.TAPS[channel] + settle_offset
        start = edge + 0.5e-6 - (0.6e-6 if overlap and index == 2 else 0.0)
        gates[channel][(time >= start) & (time < stop)] = 3.0
    for start, volts in dips:
        out[(time >= start) & (time < start + 100e-9)] = volts
    currents = {"i(vih)": -0.1e-6, "i(vic0)": -0.2e-6, "i(vic1)": -0.1e-6, "i(vic2)": -0.1e-6, "i(vic3)": -0.1e-6}
    names = ["time", "OUT", *currents] + [f"xmux.xch{c}.xswitch.g-xmux.xch{c}.xswitch.s" for c in range(4)]
    columns = [time, out] + [np.full_like(time, value) for value in currents.values()] + [gates[c] for c in range(4)]
    kept = [index for index, name in enumerate(names) if name not in columns_left_out]
    np.savetxt(path, np.column_stack([columns[index] for index in kept]), header=" ".join(names[index] for index in kept),
               comments="")


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_mux_post_known_run(tmp_path):
    write_mux_case(tmp_path / "mux.txt")
    found = figures(mux_post.measure(tmp_path / "mux.txt"))
    assert found["channels_ok"] == 4
    assert found["settle_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["bbm_gap_ns"] == pytest.approx(500.0, abs=3.0)
    assert found["idd_channel_ua"] == pytest.approx(0.2 + 0.1 / 4, rel=1e-6)
    # Channel 1's tap is at 0 V from its select on, so OUT is at 0 V in its gaps
    assert found["out_gap_min_v"] == pytest.approx(0.0, abs=1e-9)


def test_mux_post_settling_miss_and_overlap(tmp_path):
    write_mux_case(tmp_path / "mux.txt", settle_offset=2e-3, overlap=True)
    found = figures(mux_post.measure(tmp_path / "mux.txt"))
    assert found["channels_ok"] == 0
    assert found["settle_error_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["bbm_gap_ns"] < 0


def test_gap_spans_run_between_the_edges():
    time = np.linspace(0, 6e-6, 60001)
    gates = {"a": ramp_gate(time, 0.1e-6, 1.0e-6), "b": ramp_gate(time, 1.5e-6, 3.0e-6), "c": ramp_gate(time, 2.8e-6, 5.0e-6)}
    spans = sorted(measure.gap_spans(time, gates, start=0.5e-6), key=lambda span: span[1])
    # b rises after a has fallen; c rises while b is still on, so its span runs from its rise to b's fall
    assert [span[3] for span in spans] == ["b", "c"]
    gap, first, second, _ = spans[0]
    assert (first, second) == (pytest.approx(fall_at(1.0e-6), abs=1e-10), pytest.approx(rise_at(1.5e-6), abs=1e-10))
    assert gap == pytest.approx(second - first)
    gap, first, second, _ = spans[1]
    assert (first, second) == (pytest.approx(rise_at(2.8e-6), abs=1e-10), pytest.approx(fall_at(3.0e-6), abs=1e-10))
    assert gap == pytest.approx(first - second)


def test_lowest_between_interpolates_the_ends():
    time = np.linspace(0, 1.0, 11)
    values = 1.0 - time
    assert measure.lowest_between(time, values, 0.25, 0.55) == pytest.approx(0.45)
    assert measure.lowest_between(time, values, 0.31, 0.33) == pytest.approx(0.67)
    with pytest.raises(measure.MeasureError):
        measure.lowest_between(time, values, 0.5, 1.5)


def test_mux_post_lowest_out_in_a_gap(tmp_path):
    # Gaps before channel 0 at 70.5 us and before channel 2 at 73.5 us, each about 500 ns long.
    # Deeper dips lie just before a gap (old channel still on) and just after one (new channel on).
    outside = [(70.35e-6, -0.6), (71.05e-6, -0.5)]
    for first, second in ((-0.25, -0.1), (-0.1, -0.25)):
        write_mux_case(tmp_path / "mux.txt", dips=[(70.7e-6, first), (73.7e-6, second), *outside])
        found = figures(mux_post.measure(tmp_path / "mux.txt"))
        assert found["out_gap_min_v"] == pytest.approx(-0.25, abs=1e-9)
        assert found["bbm_gap_ns"] == pytest.approx(500.0, abs=3.0)


def test_mux_post_refuses_a_run_without_gates(tmp_path):
    write_mux_case(tmp_path / "mux.txt", columns_left_out=["xmux.xch2.xswitch.g-xmux.xch2.xswitch.s"])
    with pytest.raises(measure.MeasureError):
        mux_post.measure(tmp_path / "mux.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        mux_post.measure(tmp_path / "empty.txt")
    with pytest.raises(measure.MeasureError):
        mux_post.measure(CASES / "garbled.txt")


def test_mux_post_needs_a_gap(tmp_path):
    # Channel 0 alone is ever on, so no select follows another
    time = np.arange(60e-6, 96e-6, 2e-9)
    names = ["time", "OUT", "i(vih)", "i(vic0)", "i(vic1)", "i(vic2)", "i(vic3)"]
    names += [f"xmux.xch{c}.xswitch.g-xmux.xch{c}.xswitch.s" for c in range(4)]
    columns = [time, np.full_like(time, 4.0)] + [np.full_like(time, -0.1e-6)] * 5
    columns += [ramp_gate(time, 65e-6, 99e-6)] + [np.full_like(time, -0.5)] * 3
    np.savetxt(tmp_path / "mux.txt", np.column_stack(columns), header=" ".join(names), comments="")
    with pytest.raises(measure.MeasureError):
        mux_post.measure(tmp_path / "mux.txt")
