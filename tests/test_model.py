"""Known-answer cases for the channel model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, noise, ron, spice, tap, transition  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


# On-resistance

def test_pair_fit_recovers_its_equation():
    table = spice.table(CASES / "pair.txt")
    resistance = 0.05 / table["pair_current"]
    pair = ron.fit_pair(table["pair_vgs"], resistance)
    assert pair.beta == pytest.approx(0.012, rel=1e-4)
    assert pair.threshold == pytest.approx(0.9, abs=1e-4)
    assert pair.series == pytest.approx(30.0, abs=0.01)
    # 30 + 1 / (0.012 x 2.1) at V_GS 3.0 V
    assert pair.resistance(3.0) == pytest.approx(69.683, abs=0.01)


def test_pair_resistance_falls_as_vgs_rises():
    pair = ron.Pair(beta=0.012, threshold=0.9, series=30.0)
    low, high = pair.resistance([2.5, 3.5])
    assert low == pytest.approx(82.083, abs=0.01)
    assert high == pytest.approx(62.051, abs=0.01)
    with pytest.raises(ron.FitError):
        pair.resistance(0.8)


@pytest.mark.parametrize("vgs, resistance", [
    ([2.0, 2.5, 3.0], [90.0, 80.0, 70.0]),
    ([2.0, 2.5, 3.0, 3.5], [90.0, -80.0, 70.0, 60.0]),
    ([2.0, 2.5, 3.0, 3.5], [60.0, 70.0, 80.0, 90.0]),
    ([2.0, 2.5, 3.0, 3.5], [90.0, math.nan, 70.0, 60.0]),
])
def test_pair_fit_refuses_bad_points(vgs, resistance):
    with pytest.raises(ron.FitError):
        ron.fit_pair(vgs, resistance)


def test_flatness_takes_largest_over_least_in_either_order():
    assert ron.flatness([80.0, 100.0, 90.0]) == pytest.approx(1.25)
    assert ron.flatness([100.0, 90.0, 80.0]) == pytest.approx(1.25)
    with pytest.raises(ron.FitError):
        ron.flatness([])


def test_over_input_follows_the_drivers_vgs():
    pair = ron.Pair(beta=0.012, threshold=0.9, series=30.0)
    vgs = np.array([3.0, 2.9, 2.8])
    resistance = ron.over_input(pair, vgs)
    assert np.all(np.diff(resistance) > 0)
    assert ron.flatness(resistance) == pytest.approx(pair.resistance(2.8) / pair.resistance(3.0))


# Tap error

def test_tap_error_is_current_times_filter():
    assert tap.tap_error(1e-9, 10e3) == pytest.approx(10e-6)
    assert tap.tap_error(2e-9, 10e3) == pytest.approx(20e-6)


def test_worst_tap_current_is_the_largest_magnitude_in_either_order():
    assert tap.worst_current([1e-9, -3e-9], [2e-9]) == pytest.approx(3e-9)
    assert tap.worst_current([2e-9], [-3e-9, 1e-9]) == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        tap.worst_current([1e-9, math.inf])


# Sampled noise

def test_sampled_share_of_equal_resistors_is_half_kt_over_c():
    # kT/C at 27 C on 5 pF is 28.79 uV rms; each of two equal resistors leaves half the power
    assert noise.sampled_share(10e3, 10e3, 5e-12, 27.0) == pytest.approx(20.357e-6, rel=1e-3)
    assert noise.sampled_share(73.4, 10e3, 5e-12, 27.0) == pytest.approx(2.4569e-6, rel=1e-3)


def test_sampled_share_grows_with_temperature_and_switch_resistance():
    cold = noise.sampled_share(75.0, 10e3, 5e-12, -20.0)
    hot = noise.sampled_share(75.0, 10e3, 5e-12, 85.0)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-6)
    assert noise.sampled_share(150.0, 10e3, 5e-12, 27.0) > noise.sampled_share(75.0, 10e3, 5e-12, 27.0)


def test_integrated_white_noise():
    frequency = np.linspace(0.0, 1e6, 1001)
    assert noise.integrated(frequency, np.full(frequency.size, 1e-8)) == pytest.approx(10e-6, rel=1e-9)
    with pytest.raises(ValueError):
        noise.integrated(frequency[::-1], np.full(frequency.size, 1e-8))


def test_noise_through_the_transistors_is_taken_only_when_plausible():
    floor = noise.sampled_share(73.4, 10e3, 5e-12, 27.0)
    assert noise.usable(2.5e-6, 0.9 * floor)
    assert not noise.usable(1.0e-6, 0.9 * floor)
    assert not noise.usable(math.nan, 0.9 * floor)
    assert not noise.usable(None, 0.9 * floor)


def test_printed_noise_total():
    assert spice.printed((CASES / "noise_resistor.txt").read_text(), "onoise_total") == pytest.approx(2.41654e-6)
    with pytest.raises(spice.SimulationError):
        spice.printed((CASES / "noise_nan.txt").read_text(), "onoise_total")


# Edges and charge

def test_crossing_finds_rise_and_fall_after_a_time():
    time = np.linspace(0.0, 10e-9, 11)
    values = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert transition.crossing(time, values, 2.5) == pytest.approx(2.5e-9)
    assert transition.crossing(time, values, 2.5, rising=False) == pytest.approx(7.5e-9)
    with pytest.raises(transition.TransitionError):
        transition.crossing(time, values, 2.5, after=6e-9)
    with pytest.raises(transition.TransitionError):
        transition.crossing(time, values, 6.0)


def test_cumulative_charge_of_a_constant_current():
    time = np.linspace(0.0, 1e-6, 101)
    assert transition.cumulative_charge(time, np.full(101, 1e-6))[-1] == pytest.approx(1e-12)


def test_boost_counts_charge_from_on_mid_swing():
    table = spice.table(CASES / "boost.txt")
    start, supply = transition.boost(table["time"], table["v(xboost.on)"], table["gate_current"], 0.15)
    assert start == pytest.approx(20e-9, abs=1e-12)
    assert supply.charge_at(10e-9) == pytest.approx(1e-12, rel=0.01)
    assert supply.charge_at(5e-9) == pytest.approx(0.5e-12, rel=0.01)
    # Past the run the hold current of 0.5 uA goes on
    assert supply.charge_at(1180e-9) - supply.charge_at(180e-9) == pytest.approx(0.5e-12, rel=0.01)


def test_gate_demand_takes_off_the_static_current():
    # 1 pF held at 0.5 V, then ramped at 5 V/us from 0.1 us, on top of 0.3 uA that the driver sinks
    time = np.linspace(0.0, 1e-6, 1001)
    gate = np.maximum(5.0 * time / 1e-6, 0.5)
    current = np.where(time < 0.1e-6, 0.3e-6, 1e-12 * 5.0 / 1e-6 + 0.3e-6)
    out = np.clip(gate - 1.0, 0.0, 3.6)
    demand = transition.gate_demand(time, current, out, 0.1e-6)
    assert demand.charge[-1] == pytest.approx(4.5e-12, rel=1e-3)
    # OUT passes 90 % of 3.6 V where the gate is at 4.24 V, 3.74 V after the ramp's start
    assert demand.charge_for(0.9 * 3.6) == pytest.approx(3.74e-12, rel=0.01)
    with pytest.raises(transition.TransitionError):
        demand.charge_for(4.0)
    with pytest.raises(transition.TransitionError):
        transition.gate_demand(time, current, out, 2e-6)


def step_demand(level=3.6, at=1e-18):
    """OUT's quasi-static level steps from 0 to level once the gate holds at."""
    return transition.GateDemand(charge=np.array([0.0, at, at * (1 + 1e-9), 1.0]),
                                 out=np.array([0.0, 0.0, level, level]))


def test_output_after_a_gate_step_relaxes_with_the_thevenin_constant():
    # V_s 3.6 V from a 4 V tap: R_th = 1 kohm x (1 - 0.9) = 100 ohm, so tau = 2 ns and t90 = tau ln 10
    supply = transition.DriverCharge(time=np.array([0.0, 1e-12, 1e-6]), charge=np.array([0.0, 1.0, 1.0]))
    elapsed, final = transition.gate_time(supply, step_demand(), 4.0, 1e3, 20e-12, 1e-6)
    assert final == pytest.approx(3.6, rel=1e-4)
    assert elapsed == pytest.approx(2e-9 * math.log(10), rel=0.01)
    doubled, _ = transition.gate_time(supply, step_demand(), 4.0, 1e3, 40e-12, 1e-6)
    assert doubled == pytest.approx(2 * elapsed, rel=0.01)


def test_output_waits_for_the_boost_to_deliver_the_gate_charge():
    # 1 pC in 100 ns, and OUT's quasi-static level steps once half of it is in
    supply = transition.DriverCharge(time=np.array([0.0, 100e-9, 1e-6]), charge=np.array([0.0, 1e-12, 1e-12]))
    elapsed, _ = transition.gate_time(supply, step_demand(at=0.5e-12), 4.0, 1e3, 20e-12, 1e-6)
    assert elapsed == pytest.approx(50e-9 + 2e-9 * math.log(10), rel=0.01)


def test_a_gate_that_creeps_on_its_hold_current_takes_its_final_level_late():
    # OUT's quasi-static level rises 3.6 V per pC, the gate gets 1 uA, and the final level is taken at
    # 0.5 us. OUT lags its quasi-static level by about C R_L (1 - V_s / V_tap), 11 to 12 ns here, so the
    # final level is 1.760 V, and 90 % of it is reached at 0.440 us + 12 ns.
    supply = transition.DriverCharge(time=np.array([0.0, 1e-6]), charge=np.array([0.0, 1e-12]))
    demand = transition.GateDemand(charge=np.array([0.0, 1e-12]), out=np.array([0.0, 3.6]))
    elapsed, final = transition.gate_time(supply, demand, 4.0, 1e3, 20e-12, 0.5e-6)
    assert final == pytest.approx(1.760, rel=0.003)
    assert elapsed == pytest.approx(0.452e-6, rel=0.005)


def test_a_late_final_level_hides_a_creeping_gate_that_the_settled_level_shows():
    # As in the creeping case, with the final level taken at 0.5 us but OUT settling at 3.6 V, which
    # 1 uA reaches 90 % of after about 0.9 us + 5 ns
    supply = transition.DriverCharge(time=np.array([0.0, 1e-6]), charge=np.array([0.0, 1e-12]))
    demand = transition.GateDemand(charge=np.array([0.0, 1e-12]), out=np.array([0.0, 3.6]))
    result = transition.turn_on(0.0, 0.0, supply, demand, 4.0, 1e3, 20e-12, 0.5e-6, 3.6, limit=5e-6)
    assert result.total == pytest.approx(0.452e-6, rel=0.005)
    assert result.total_settled == pytest.approx(0.905e-6, rel=0.005)


def test_output_that_never_gets_its_charge_fails():
    supply = transition.DriverCharge(time=np.array([0.0, 100e-9, 1e-6]), charge=np.array([0.0, 0.2e-12, 0.2e-12]))
    with pytest.raises(transition.TransitionError):
        transition.gate_time(supply, step_demand(at=0.5e-12), 4.0, 1e3, 20e-12, 1e-6)


def test_turn_on_adds_the_shifters_delay():
    supply = transition.DriverCharge(time=np.array([0.0, 100e-9, 1e-6]), charge=np.array([0.0, 1e-12, 1e-12]))
    result = transition.turn_on(10e-9, 40e-9, supply, step_demand(at=0.5e-12), 4.0, 1e3, 20e-12, 1e-6, 3.6)
    assert result.shift == pytest.approx(30e-9)
    assert result.total == pytest.approx(30e-9 + 50e-9 + 2e-9 * math.log(10), rel=0.01)
    assert result.total_settled == pytest.approx(result.total, rel=1e-3)
    assert result.final == pytest.approx(3.6, rel=1e-4)
    assert result.demand_charge == pytest.approx(0.5e-12, rel=1e-6)


# Turn-off

def test_release_counts_from_the_select_fall_and_interpolates_between_held_levels():
    # The select falls through 0.8 V at 10.556 ns; the held gates then give up 10 uA and 30 uA
    table = spice.table(CASES / "release.txt")
    currents = [table["gate_current0"], table["gate_current1"]]
    start, taken = transition.release(table["time"], table["v(en)"], currents, [1.0, 3.0], 0.8)
    assert start == pytest.approx(10e-9 + 1e-9 / 1.8, rel=1e-6)
    assert taken.rate_at(50e-9, 1.0) == pytest.approx(10e-6, rel=1e-6)
    assert taken.rate_at(50e-9, 3.0) == pytest.approx(30e-6, rel=1e-6)
    assert taken.rate_at(50e-9, 2.0) == pytest.approx(20e-6, rel=1e-6)
    # Above the highest held level that level's current holds; past the run the last current goes on
    assert taken.rate_at(50e-9, 6.0) == pytest.approx(30e-6, rel=1e-6)
    assert taken.rate_at(2e-6, 1.0) == pytest.approx(10e-6, rel=1e-6)
    assert taken.rate_at(0.0, 1.0) == 0.0
    assert taken.curves[0].charge_at(150e-9) - taken.curves[0].charge_at(50e-9) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(transition.TransitionError):
        transition.release(table["time"], table["v(en)"], currents[:1], [1.0, 3.0], 0.8)
    with pytest.raises(transition.TransitionError):
        transition.release(table["time"], table["v(en)"], currents, [3.0, 1.0], 0.8)


HOLD, FAST, GATE_ON, GATE_OFF = 5e-9, 20e-9, 6.0, -1.0


def forced_ramps(capacitance, rest, drain, levels=(0.0, 2.0, 3.5)):
    """The drain fixture's columns for a gate of a fixed capacitance that carries rest at rest, and a
    channel that draws drain(gate, out) from OUT."""
    time = np.linspace(0.0, HOLD + 2 * FAST + HOLD, 4001)
    slew = (GATE_ON - GATE_OFF) / FAST
    fast = np.where((time > HOLD) & (time < HOLD + FAST), capacitance * slew, 0.0) - rest
    slow = np.where((time > HOLD) & (time < HOLD + 2 * FAST), capacitance * slew / 2, 0.0) - rest
    gate = transition.forced_gate(time, GATE_ON, GATE_OFF, HOLD, FAST)
    drains = [drain(gate, level) for level in levels]
    return transition.gate_drain(time, GATE_ON, GATE_OFF, HOLD, FAST, levels, drains, fast, slow)


def steady_release(current):
    curve = transition.DriverCharge(time=np.array([0.0, 1e-6]), charge=np.array([0.0, current * 1e-6]))
    return transition.DriverRelease(levels=np.array([GATE_OFF, GATE_ON]), curves=(curve, curve))


def test_gate_charge_is_the_capacitance_alone_whatever_the_gate_carries_at_rest():
    for rest in (0.0, 5e-6, -20e-6):
        drain = forced_ramps(1e-12, rest, lambda gate, out: 0.0 * gate)
        assert drain.charge[-1] == pytest.approx(7e-12, rel=1e-3)
        assert drain.gate_at(3.5e-12) == pytest.approx(2.5, abs=0.01)


def test_turn_off_with_the_channel_off_is_the_load_alone():
    # tau = 1 kohm x 20 pF, and 90 to 10 % of the start takes tau ln 10
    drain = forced_ramps(1e-12, 0.0, lambda gate, out: 0.0 * gate)
    result = transition.turn_off(steady_release(0.0), drain, 3.5, 1e3, 20e-12)
    assert result.time == pytest.approx(20e-9 * math.log(10), rel=0.005)


def test_a_channel_that_conducts_to_the_shunt_adds_to_the_load():
    # 1 mS from OUT to the shunt beside 1 kohm halves tau
    drain = forced_ramps(1e-12, 0.0, lambda gate, out: 1e-3 * out + 0.0 * gate)
    result = transition.turn_off(steady_release(0.0), drain, 3.5, 1e3, 20e-12)
    assert result.time == pytest.approx(10e-9 * math.log(10), rel=0.005)


def test_turn_off_waits_for_the_gate_to_pass_its_threshold():
    # The channel feeds OUT its load's current until the gate falls through 2 V, which takes 4 pC out of
    # 1 pF at 40 nA/ns, so 100 ns; then OUT falls on the load alone
    drain = forced_ramps(1e-12, 0.0, lambda gate, out: np.where(gate > 2.0, -out / 1e3, 0.0))
    result = transition.turn_off(steady_release(40e-6), drain, 3.5, 1e3, 20e-12)
    assert result.time == pytest.approx(100e-9 + 20e-9 * math.log(10), rel=0.005)
    assert result.charge == pytest.approx(40e-6 * result.time, rel=1e-3)


def test_output_that_never_falls_fails():
    drain = forced_ramps(1e-12, 0.0, lambda gate, out: np.where(gate > 2.0, -out / 1e3, 0.0))
    with pytest.raises(transition.TransitionError):
        transition.turn_off(steady_release(0.0), drain, 3.5, 1e3, 20e-12)


def test_bad_drain_tables_fail():
    time = np.linspace(0.0, HOLD + 2 * FAST + HOLD, 101)
    flat = np.zeros(101)
    with pytest.raises(transition.TransitionError):
        transition.gate_drain(time, GATE_ON, GATE_OFF, HOLD, FAST, (2.0, 0.0), [flat, flat], flat, flat)
    with pytest.raises(transition.TransitionError):
        transition.gate_drain(time, GATE_OFF, GATE_ON, HOLD, FAST, (0.0, 2.0), [flat, flat], flat, flat)
    with pytest.raises(transition.TransitionError):
        transition.gate_drain(time[:50], GATE_ON, GATE_OFF, HOLD, FAST, (0.0, 2.0), [flat[:50]] * 2, flat[:50],
                              flat[:50])


def test_error_is_relative_to_the_transistors_in_either_direction():
    assert transition.error_pct(55e-9, 50e-9) == pytest.approx(10.0)
    assert transition.error_pct(45e-9, 50e-9) == pytest.approx(10.0)
    with pytest.raises(transition.TransitionError):
        transition.error_pct(45e-9, 0.0)


# Reading ngspice's output

@pytest.mark.parametrize("name", ["garbled.txt", "short_header.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / name)


def test_a_value_printed_twice_or_never_fails():
    with pytest.raises(spice.SimulationError):
        spice.printed("t_on = 1\nt_on = 2\n", "t_on")
    with pytest.raises(spice.SimulationError):
        spice.printed("t_off = 1\n", "t_on")


def test_failed_runs_are_recognised():
    assert spice.FAILURE.search("doAnalyses: TRAN:  Timestep too small")
    assert spice.FAILURE.search("Error: no such vector gate")
    assert spice.FAILURE.search("Note: Transient op started")
    assert not spice.FAILURE.search("Note: Simulation executed from .control section")


def test_bench_needs_the_signoff_variables():
    with pytest.raises(bench.BenchError):
        bench.Corner({"SIGNOFF_HEADER": "/nonexistent/header.spice"})
