"""Turn-on and turn-off of the boosted channel"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp


class TransitionError(Exception):
    """An edge or level that the turn-on needs is not in the data."""


def crossing(time, values, level, rising=True, after=None):
    """First time that values pass level in the given direction, interpolated, at or after after."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise TransitionError("time and values differ in length or hold fewer than 2 points")
    start = 0 if after is None else int(np.searchsorted(time, after))
    side = values > level if rising else values < level
    for index in range(max(start, 1), time.size):
        if side[index] and not side[index - 1]:
            t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    way = "rises through" if rising else "falls through"
    raise TransitionError(f"the waveform never {way} {level:.4g}" + (f" after {after:.4g} s" if after else ""))


def cumulative_charge(time, current):
    """Charge delivered by current up to each time point."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


@dataclass(frozen=True)
class GateDemand:
    """OUT under the transition load's resistor, without its capacitor, against the charge put into the
    gate from its off level, from a forced ramp of the gate about as fast as the boost."""
    charge: np.ndarray
    out: np.ndarray

    def out_at(self, charge):
        return float(np.interp(charge, self.charge, self.out))

    def charge_for(self, level):
        """Least gate charge at which OUT reaches level."""
        above = np.nonzero(self.out >= level)[0]
        if above.size == 0:
            raise TransitionError(f"OUT never reaches {level:.4g} V in the gate ramp")
        return float(self.charge[above[0]])


def gate_demand(time, gate_current, out, start):
    """GateDemand from the ramp's waveforms from start on, less the static current just before start.
    Charge that flows back early in the ramp is held at its running maximum, so the table stays monotonic."""
    time = np.asarray(time, dtype=float)
    gate_current = np.asarray(gate_current, dtype=float)
    if not time[0] < start < time[-1]:
        raise TransitionError(f"the ramp's start at {start:g} s lies outside its run")
    static = float(np.interp(start, time, gate_current))
    charge = cumulative_charge(time, gate_current - static)
    keep = time >= start
    charge = np.maximum.accumulate(charge[keep] - charge[keep][0])
    return GateDemand(charge=charge, out=np.asarray(out, dtype=float)[keep])


@dataclass(frozen=True)
class DriverCharge:
    """Charge that the drivers have moved through the held gate since a reference edge: put in by the on
    driver from the instant ON passes mid-swing, or taken out from the instant the select falls."""
    time: np.ndarray
    charge: np.ndarray

    def rate_at(self, elapsed):
        """The current at elapsed; before the edge none, beyond the run the last current."""
        if elapsed <= 0:
            return 0.0
        index = min(int(np.searchsorted(self.time, elapsed)), self.time.size - 1)
        return float((self.charge[index] - self.charge[index - 1]) / (self.time[index] - self.time[index - 1]))

    def charge_at(self, elapsed):
        """Beyond the run the last current (the hold current) goes on."""
        if elapsed <= self.time[-1]:
            return float(np.interp(elapsed, self.time, self.charge))
        slope = (self.charge[-1] - self.charge[-2]) / (self.time[-1] - self.time[-2])
        return float(self.charge[-1] + slope * (elapsed - self.time[-1]))


def charge_since(time, current, start):
    """DriverCharge of current from the instant start on."""
    time = np.asarray(time, dtype=float)
    charge = cumulative_charge(time, current)
    after = time >= start
    elapsed = np.concatenate(([0.0], time[after] - start))
    moved = np.concatenate(([0.0], charge[after] - np.interp(start, time, charge)))
    return DriverCharge(time=elapsed, charge=moved)


def boost(time, on, gate_current, on_mid):
    """The on driver's charge from its fixture: time, the ON level and the current into the held gate."""
    start = crossing(time, on, on_mid)
    return start, charge_since(time, gate_current, start)


def output_rate(out, quasi_static, tap_voltage, load_ohm, load_farad):
    """dV_OUT/dt. With the channel a resistance that moves with its gate, OUT relaxes toward its
    quasi-static level V_s through the Thevenin resistance R_L (1 - V_s / V_tap)."""
    thevenin = load_ohm * (1.0 - quasi_static / tap_voltage)
    return (quasi_static - out) / (load_farad * thevenin)


# The boost is resolved finely over its first part, and its tail and the hold current more coarsely
FINE_SPAN = 300e-9
FINE_STEP = 0.5e-9
COARSE_STEP = 10e-9


def integrate(rate, initial, stop):
    """The state from elapsed 0, where it is initial, until stop, under d(state)/dt = rate(elapsed, state),
    as a callable of the time elapsed that gives one row for each state variable."""
    pieces, state, begin = [], list(initial), 0.0
    for end, step in ((min(FINE_SPAN, stop), FINE_STEP), (stop, COARSE_STEP)):
        if end <= begin:
            continue
        solution = solve_ivp(rate, (begin, end), state, dense_output=True, max_step=step, rtol=1e-6, atol=1e-9)
        if not solution.success:
            raise TransitionError(f"the output equation did not solve: {solution.message}")
        pieces.append((end, solution.sol))
        state, begin = list(solution.y[:, -1]), end

    def at(elapsed):
        elapsed = np.clip(np.atleast_1d(np.asarray(elapsed, dtype=float)), 0.0, stop)
        values = np.empty((len(initial), elapsed.size))
        lower = -1.0
        for end, sol in pieces:
            inside = (elapsed > lower) & (elapsed <= end)
            if inside.any():
                values[:, inside] = sol(elapsed[inside])
            lower = end
        return values

    return at


def output_wave(boost_supply, demand, tap_voltage, load_ohm, load_farad, stop):
    """OUT from ON's mid-swing until stop, as a callable of the time elapsed."""

    def rate(elapsed, state):
        quasi_static = demand.out_at(max(boost_supply.charge_at(elapsed), 0.0))
        return [output_rate(state[0], quasi_static, tap_voltage, load_ohm, load_farad)]

    state = integrate(rate, [0.0], stop)
    return lambda elapsed: state(elapsed)[0]


def first_reach(out, level, stop, grid=0.05e-9, rising=True):
    """First time that out reaches level, on a grid fine over the edge and coarser after it."""
    fine = np.arange(0.0, min(FINE_SPAN, stop) + grid, grid)
    coarse = np.arange(FINE_SPAN, stop + COARSE_STEP / 10, COARSE_STEP / 10) if stop > FINE_SPAN else np.array([])
    elapsed = np.concatenate((fine, coarse[coarse > fine[-1]]))
    return crossing(elapsed, out(elapsed), level, rising=rising)


def gate_time(boost_supply, demand, tap_voltage, load_ohm, load_farad, final_after, fraction=0.9):
    """Time from ON's mid-swing until OUT reaches fraction of its level at final_after, and that level."""
    out = output_wave(boost_supply, demand, tap_voltage, load_ohm, load_farad, final_after)
    final = float(out(final_after)[0])
    if final <= 0:
        raise TransitionError("OUT does not rise")
    return first_reach(out, fraction * final, final_after), final


@dataclass(frozen=True)
class TurnOn:
    shift: float
    gate: float
    final: float
    gate_settled: float
    settled: float
    demand_charge: float
    boost_charge: float

    @property
    def total(self):
        return self.shift + self.gate

    @property
    def total_settled(self):
        return self.shift + self.gate_settled


def turn_on(enable_time, on_time, boost_supply, demand, tap_voltage, load_ohm, load_farad, final_after, settled,
            fraction=0.9, limit=100e-6):
    """t_on as the level shifter's delay to ON, then the boost charging the gate while OUT follows. The
    final value is OUT at final_after from the select, as the transition bench takes it. The same time
    is also found against OUT's settled level, which a gate that creeps on its hold current reaches late."""
    shift = on_time - enable_time
    out = output_wave(boost_supply, demand, tap_voltage, load_ohm, load_farad, limit)
    final = float(out(final_after - shift)[0])
    if final <= 0:
        raise TransitionError("OUT does not rise")
    gate = first_reach(out, fraction * final, final_after - shift)
    try:
        gate_settled = first_reach(out, fraction * settled, limit)
    except TransitionError:
        raise TransitionError(f"OUT does not reach {100 * fraction:.0f} % of its settled {settled:.4g} V "
                              f"within {limit * 1e6:g} us") from None
    return TurnOn(shift=shift, gate=gate, final=final, gate_settled=gate_settled, settled=settled,
                  demand_charge=demand.charge_for(fraction * final), boost_charge=boost_supply.charge_at(gate))


# Turn-off

@dataclass(frozen=True)
class DriverRelease:
    """Charge that the drivers and clamps take out of the gate since the select fell, with the gate held at
    each of a few levels (rising): the off driver's output devices and the clamps carry more the higher
    the gate stands above VSSH and S, so the current at the gate's level is interpolated between them."""
    levels: np.ndarray
    curves: tuple

    def rate_at(self, elapsed, gate):
        return float(np.interp(gate, self.levels, [curve.rate_at(elapsed) for curve in self.curves]))


def release(time, enable, gate_currents, levels, threshold):
    """DriverRelease from the release fixture, counted from the instant the select falls through
    threshold: time, the select, and for each held gate level the current into the held gate."""
    time = np.asarray(time, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if levels.size != len(gate_currents) or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise TransitionError("the release's held levels are fewer than 2, do not rise, or miss a current")
    start = crossing(time, enable, threshold, rising=False)
    curves = tuple(charge_since(time, -np.asarray(current, dtype=float), start) for current in gate_currents)
    return start, DriverRelease(levels=levels, curves=curves)


@dataclass(frozen=True)
class GateDrain:
    """The channel at turn-off, on a falling grid of gate levels V_G with the shunt holding S down: the
    charge Q(V_G) taken out of the gate's capacitance from its on level, and the current I_ch(V_G, V_OUT)
    that the channel draws from OUT, tabled at a few OUT levels and interpolated between them."""
    gate: np.ndarray
    charge: np.ndarray
    levels: np.ndarray
    currents: tuple

    def gate_at(self, charge):
        return float(np.interp(charge, self.charge, self.gate))

    def current(self, gate, out):
        at_levels = [np.interp(-gate, -self.gate, drawn) for drawn in self.currents]
        return float(np.interp(out, self.levels, at_levels))


def forced_gate(time, start, stop, hold, seconds):
    """The forced gate's level: start until hold, then a straight ramp to stop over seconds."""
    return np.interp(time, [hold, hold + seconds], [start, stop])


def gate_drain(time, gate_start, gate_stop, hold, fast, levels, drains, removed_fast, removed_slow):
    """GateDrain from the drain fixture. At one gate level the fast ramp's current out of the gate is
    C(V_G) s - I_rest(V_G), with I_rest what the clamps and drivers carry at rest, and the slow ramp's,
    at half the slew s, is C(V_G) s / 2 - I_rest(V_G), so
        C(V_G) s / 2 = i_fast - i_slow,   Q(V_G) = integral of C dV.
    The charge is held at its running maximum so that the table stays monotonic."""
    time = np.asarray(time, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise TransitionError("the drain's OUT levels are fewer than 2 or do not rise")
    if len(drains) != levels.size:
        raise TransitionError("the drain's ramps do not match its OUT levels")
    if gate_start <= gate_stop:
        raise TransitionError("the forced gate does not fall")
    if time[-1] < hold + 2 * fast:
        raise TransitionError("the drain's run ends before its slow ramp does")
    inside = (time >= hold) & (time <= hold + fast)
    gate = forced_gate(time[inside], gate_start, gate_stop, hold, fast)
    fast_current = np.asarray(removed_fast, dtype=float)[inside]
    # The slow ramp's current at the same gate levels, from the time at which it passes each
    slow_time = hold + 2 * (time[inside] - hold)
    slow_current = np.interp(slow_time, time, np.asarray(removed_slow, dtype=float))
    half_slew = (gate_start - gate_stop) / (2 * fast)
    capacitance = (fast_current - slow_current) / half_slew
    steps = 0.5 * (capacitance[1:] + capacitance[:-1]) * -np.diff(gate)
    charge = np.maximum.accumulate(np.concatenate(([0.0], np.cumsum(steps))))
    currents = tuple(np.asarray(drain, dtype=float)[inside] for drain in drains)
    return GateDrain(gate=gate, charge=charge, levels=levels, currents=currents)


def output_fall(release_charge, drain, out_start, load_ohm, load_farad, stop):
    """The gate's charge and OUT from the select's fall until stop, as a callable of the time elapsed. The
    drivers and clamps take the gate down, and the load capacitor discharges through the load resistor
    and through the channel:
        dQ/dt = I_release(t, V_G(Q)),   C_L dV/dt = -V / R_L - I_ch(V_G(Q), V)."""
    def rate(elapsed, state):
        charge, out = state
        gate = drain.gate_at(charge)
        return [release_charge.rate_at(elapsed, gate), -(out / load_ohm + drain.current(gate, out)) / load_farad]

    return integrate(rate, [0.0, out_start], stop)


@dataclass(frozen=True)
class TurnOff:
    time: float
    start: float
    charge: float


def turn_off(release_charge, drain, out_start, load_ohm, load_farad, fraction=0.1, limit=2e-6):
    """t_off from the select's fall until OUT falls to fraction of its on level out_start, and the charge
    taken out of the gate by then."""
    if out_start <= 0:
        raise TransitionError("OUT's on level is not above 0 V")
    state = output_fall(release_charge, drain, out_start, load_ohm, load_farad, limit)
    try:
        elapsed = first_reach(lambda at: state(at)[1], fraction * out_start, limit, rising=False)
    except TransitionError:
        raise TransitionError(f"OUT does not fall to {100 * fraction:.0f} % of {out_start:.4g} V "
                              f"within {limit * 1e6:g} us") from None
    return TurnOff(time=elapsed, start=out_start, charge=float(state(elapsed)[0][0]))


def error_pct(model, transistor):
    if transistor <= 0:
        raise TransitionError("the transistors' time is not positive")
    return abs(model - transistor) / transistor * 100.0
