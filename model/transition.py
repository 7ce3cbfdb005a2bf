"""Turn-on of the boosted channel"""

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
class Boost:
    """Charge that the on driver has put into its gate, counted from the instant ON passes mid-swing."""
    time: np.ndarray
    charge: np.ndarray

    def charge_at(self, elapsed):
        """Beyond the run the last current (the hold current) goes on."""
        if elapsed <= self.time[-1]:
            return float(np.interp(elapsed, self.time, self.charge))
        slope = (self.charge[-1] - self.charge[-2]) / (self.time[-1] - self.time[-2])
        return float(self.charge[-1] + slope * (elapsed - self.time[-1]))


def boost(time, on, gate_current, on_mid):
    """Boost from the driver fixture: time, the ON level and the current into the held gate."""
    time = np.asarray(time, dtype=float)
    start = crossing(time, on, on_mid)
    charge = cumulative_charge(time, gate_current)
    after = time >= start
    elapsed = np.concatenate(([0.0], time[after] - start))
    delivered = np.concatenate(([0.0], charge[after] - np.interp(start, time, charge)))
    return start, Boost(time=elapsed, charge=delivered)


def output_rate(out, quasi_static, tap_voltage, load_ohm, load_farad):
    """dV_OUT/dt. With the channel a resistance that moves with its gate, OUT relaxes toward its
    quasi-static level V_s through the Thevenin resistance R_L (1 - V_s / V_tap)."""
    thevenin = load_ohm * (1.0 - quasi_static / tap_voltage)
    return (quasi_static - out) / (load_farad * thevenin)


# The boost is resolved finely over its first part, and its tail and the hold current more coarsely
FINE_SPAN = 300e-9
FINE_STEP = 0.5e-9
COARSE_STEP = 10e-9


def output_wave(boost_supply, demand, tap_voltage, load_ohm, load_farad, stop):
    """OUT from ON's mid-swing until stop, as a callable of the time elapsed."""

    def rate(elapsed, state):
        quasi_static = demand.out_at(max(boost_supply.charge_at(elapsed), 0.0))
        return [output_rate(state[0], quasi_static, tap_voltage, load_ohm, load_farad)]

    pieces, state, begin = [], [0.0], 0.0
    for end, step in ((min(FINE_SPAN, stop), FINE_STEP), (stop, COARSE_STEP)):
        if end <= begin:
            continue
        solution = solve_ivp(rate, (begin, end), state, dense_output=True, max_step=step, rtol=1e-6, atol=1e-9)
        if not solution.success:
            raise TransitionError(f"the output equation did not solve: {solution.message}")
        pieces.append((end, solution.sol))
        state, begin = [solution.y[0][-1]], end

    def out(elapsed):
        elapsed = np.clip(np.atleast_1d(np.asarray(elapsed, dtype=float)), 0.0, stop)
        values = np.empty(elapsed.size)
        lower = -1.0
        for end, sol in pieces:
            inside = (elapsed > lower) & (elapsed <= end)
            if inside.any():
                values[inside] = sol(elapsed[inside])[0]
            lower = end
        return values

    return out


def first_reach(out, level, stop, grid=0.05e-9):
    """First time that out reaches level, on a grid fine over the boost and coarser after it."""
    fine = np.arange(0.0, min(FINE_SPAN, stop) + grid, grid)
    coarse = np.arange(FINE_SPAN, stop + COARSE_STEP / 10, COARSE_STEP / 10) if stop > FINE_SPAN else np.array([])
    elapsed = np.concatenate((fine, coarse[coarse > fine[-1]]))
    return crossing(elapsed, out(elapsed), level)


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


def error_pct(model, transistor):
    if transistor <= 0:
        raise TransitionError("the transistors' time is not positive")
    return abs(model - transistor) / transistor * 100.0
