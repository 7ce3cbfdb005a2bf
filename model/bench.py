"""Model bench: block fixtures, the model, and the transistors' own turn-on"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import fixtures, noise, ron, spice, tap, transition

HOLD_CODE = 8

# Select edge, and OUT's final level taken 5.9 us after it, as the transition bench takes it
EDGE = 100e-9
FINAL_AFTER = 5.9e-6
FALL = EDGE + FINAL_AFTER + 100e-9
STOP = FALL + 500e-9
RAMP_SECONDS = 20e-9
RAMP_HOLD = 5e-9
BOOST_STOP = EDGE + FINAL_AFTER

# Turn-off fixtures: the select falls 50 ns into a 300 ns release run; the gate is forced down in 20 ns and
# in 40 ns, about as fast as the off driver takes it (close to 30 ns at tt)
RELEASE_EDGE = 50e-9
RELEASE_STOP = RELEASE_EDGE + 250e-9
DRAIN_SECONDS = 20e-9


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class Corner:
    """The corner's files and levels, from the variables that signoff sets."""

    def __init__(self, environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ.get("SIGNOFF_DIR", "."))
            self.name = environ.get("SIGNOFF_CORNER", "unnamed")
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vssh = float(environ["SIGNOFF_VSSH"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run the bench through signoff") from None
        except ValueError as error:
            raise BenchError(f"a corner level is not a number: {error}") from None
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} is missing")

    def run(self, name, circuit_and_control):
        circuit, control = circuit_and_control
        started = time.time()
        output = spice.run(self.folder, name, spice.deck(f"model fixture {name}", self.header, self.netlist,
                                                         circuit, control))
        say(f"{name} done in {time.time() - started:.1f} s")
        return output

    def table(self, name):
        return spice.table(self.folder / name)


def on_resistance(corner, code, step=0.25):
    """The pair's equation, the driver's V_GS over the input range, and the model's and channel's R_on."""
    output = corner.run("ron", fixtures.ron_deck(code, step))
    vgs_hold = spice.printed(output, "vgs_hold")
    sweep = corner.table("ron.txt")
    vin = spice.column(sweep, "v-sweep")
    vgs = spice.column(sweep, "vgs")
    channel = spice.column(sweep, "drop") / fixtures.TEST_CURRENT

    corner.run("pair", fixtures.pair_deck(code))
    pair_sweep = corner.table("pair.txt")
    pair_current = spice.column(pair_sweep, "pair_current")
    if np.any(pair_current <= 0):
        raise BenchError("the forced pair carries no current from IN to OUT")
    pair = ron.fit_pair(spice.column(pair_sweep, "pair_vgs"), fixtures.PAIR_DROP / pair_current)
    model = ron.over_input(pair, vgs)
    return {"vgs_hold": vgs_hold, "vin": vin, "vgs": vgs, "channel": channel, "model": model, "pair": pair}


def tap_current(corner, code):
    corner.run("tap", fixtures.tap_deck(code))
    sweeps = [spice.column(corner.table(f"{name}.txt"), name) for name in ("tap_on", "tap_off_low", "tap_off_high")]
    return tap.worst_current(*sweeps)


def model_turn_on(corner, code):
    """The model's t_on from its three fixtures, and the levels that it used."""
    output = corner.run("states", fixtures.states_deck(code))
    levels = {name: spice.printed(output, name) for name in ("gate_on", "gate_off", "out_on", "source_on")}
    levels["vgs_hold"] = levels["gate_on"] - levels["source_on"]
    if levels["gate_on"] <= levels["gate_off"]:
        raise BenchError("the on state's gate is not above the off state's")

    corner.run("ramp", fixtures.ramp_deck(code, levels["gate_off"], levels["gate_on"], RAMP_SECONDS, RAMP_HOLD))
    ramp = corner.table("ramp.txt")
    demand = transition.gate_demand(spice.column(ramp, "time"), spice.column(ramp, "gate_current"),
                                    spice.column(ramp, "v(out)"), RAMP_HOLD)

    # Hold the gate at half the hold V_GS above S, below every clamp's onset, so that the hold current
    # after the boost reaches the forced source as it reaches a gate that is still rising
    held = 0.5 * levels["vgs_hold"]
    corner.run("boost", fixtures.boost_deck(code, held, EDGE, BOOST_STOP))
    wave = corner.table("boost.txt")
    wave_time = spice.column(wave, "time")
    enable = transition.crossing(wave_time, spice.column(wave, "v(en)"), 0.8)
    on_time, supply = transition.boost(wave_time, spice.column(wave, "v(xboost.on)"),
                                       spice.column(wave, "gate_current"), 0.5 * (corner.vssh + corner.vdd))
    result = transition.turn_on(enable, on_time, supply, demand, fixtures.TAP_VOLTAGE, fixtures.LOAD_OHM,
                                fixtures.LOAD_FARAD, FINAL_AFTER, levels["out_on"])
    return result, levels, held


def release_holds(levels, held):
    """The release fixture's held states, as (gate, source): the on state, the boost fixture's gate at half
    the hold V_GS above a grounded S, and halfway between them, the way the gate and S fall together."""
    top = (levels["gate_on"], levels["source_on"])
    bottom = (held, 0.0)
    middle = (0.5 * (top[0] + bottom[0]), 0.5 * (top[1] + bottom[1]))
    return [bottom, middle, top]


def model_turn_off(corner, code, levels, held):
    """The model's t_off: the drivers' and clamps' charge out of the gate from the release fixture, and the
    gate's charge and the channel's drain on OUT against the gate's level from the drain fixture, starting
    from OUT's on level."""
    holds = release_holds(levels, held)
    corner.run("release", fixtures.release_deck(code, holds, RELEASE_EDGE, RELEASE_STOP))
    wave = corner.table("release.txt")
    _, taken = transition.release(spice.column(wave, "time"), spice.column(wave, "v(en)"),
                                  [spice.column(wave, f"gate_current{index}") for index in range(len(holds))],
                                  [gate for gate, _ in holds], 0.8)

    gate_start, gate_stop, out_on = levels["gate_on"], levels["gate_off"], levels["out_on"]
    corner.run("drain", fixtures.drain_deck(code, gate_start, gate_stop, out_on, DRAIN_SECONDS, RAMP_HOLD))
    ramps = corner.table("drain.txt")
    drain_levels, reference = fixtures.drain_levels(out_on)
    drain = transition.gate_drain(spice.column(ramps, "time"), gate_start, gate_stop, RAMP_HOLD, DRAIN_SECONDS,
                                  drain_levels,
                                  [spice.column(ramps, f"drain_drain{index}") for index in range(len(drain_levels))],
                                  spice.column(ramps, f"removed_drain{reference}"), spice.column(ramps, "removed_slow"))
    return transition.turn_off(taken, drain, out_on, fixtures.LOAD_OHM, fixtures.LOAD_FARAD)


def transistor_turn_on(corner, code):
    """t_on and t_off of the transistors, each from CH_EN through 0.8 V, as the transition bench takes them.
    A time that the run does not reach is None."""
    corner.run("turn_on", fixtures.turn_on_deck(code, EDGE, FALL, STOP))
    wave = corner.table("turn_on.txt")
    wave_time = spice.column(wave, "time")
    enable = spice.column(wave, "v(en)")
    out = spice.column(wave, "v(out)")
    rise = transition.crossing(wave_time, enable, 0.8)
    final = float(np.interp(rise + FINAL_AFTER, wave_time, out))
    fall = transition.crossing(wave_time, enable, 0.8, rising=False, after=FALL)
    times = {}
    try:
        times["on"] = transition.crossing(wave_time, out, 0.9 * final, after=rise) - rise
    except transition.TransitionError:
        say(f"OUT of the transistors never reaches 90 % of {final:.3f} V")
        times["on"] = None
    try:
        times["off"] = transition.crossing(wave_time, out, 0.1 * final, rising=False, after=fall) - fall
    except transition.TransitionError:
        say("OUT of the transistors never falls to 10 % within the run")
        times["off"] = None
    return times, final


def sampled_noise(corner, code, switch_ohm):
    """The switch's sampled thermal noise, an estimate from .noise of a resistor equal to the channel's DC
    R_on. .noise through the transistors is run and logged but never used: the kit gives a fully-on
    nfet_g5v0d10v5 negative thermal noise, which reads as nan or hides inside a positive total."""
    share = noise.sampled_share(switch_ohm, fixtures.FILTER_OHM, fixtures.SAMPLE_FARAD, corner.temp)
    output = corner.run("noise_transistors", fixtures.noise_deck(code, 2.0))
    try:
        through_transistors = spice.printed(output, "onoise_total")
        say(f".noise through the transistors gives {1e6 * through_transistors:.3f} uV rms, not used")
    except spice.SimulationError as error:
        say(f".noise through the transistors is unusable ({error}), not used")
    output = corner.run("noise_resistor", fixtures.noise_deck(code, 2.0, switch_ohm))
    estimate = spice.printed(output, "onoise_total")
    say(f"noise estimate from .noise of a {switch_ohm:.1f} ohm resistor, the channel's DC R_on at 2 V, "
        f"into 5 pF behind a silent 10 kohm: {1e6 * estimate:.3f} uV rms, against {1e6 * share:.3f} uV rms "
        f"from kT/C")
    if not noise.usable(estimate, 0.99 * share) or estimate > 1.01 * share:
        raise BenchError("the resistor's .noise does not agree with kT/C within 1 %")
    return estimate


def main():
    started = time.time()
    try:
        corner = Corner(os.environ)
        say(f"corner {corner.name}, hold code {HOLD_CODE}")
        figures = {}

        # On-resistance
        on = on_resistance(corner, HOLD_CODE)
        pair = on["pair"]
        say(f"pair fit: beta {pair.beta * 1e3:.3f} mA/V2, V_T {pair.threshold:.3f} V, series {pair.series:.2f} ohm")
        figures["vgs_hold_v"] = on["vgs_hold"]
        figures["ron_max_ohm"] = float(on["model"].max())
        figures["ron_ratio"] = ron.flatness(on["model"])
        figures["transistor_ron_max_ohm"] = float(on["channel"].max())
        figures["ron_error_pct"] = float(np.max(np.abs(on["model"] / on["channel"] - 1)) * 100)

        # Tap error
        current = tap_current(corner, HOLD_CODE)
        figures["tap_current_na"] = current * 1e9
        figures["tap_error_uv"] = tap.tap_error(current, fixtures.FILTER_OHM) * 1e6

        # Turn-on, model and transistors
        model, levels, held = model_turn_on(corner, HOLD_CODE)
        say(f"gate from {levels['gate_off']:.3f} V to {levels['gate_on']:.3f} V, boost fixture held at {held:.3f} V")
        times, final = transistor_turn_on(corner, HOLD_CODE)
        figures["t_on_model_ns"] = model.total * 1e9
        figures["t_on_settled_model_ns"] = model.total_settled * 1e9
        figures["t_shift_ns"] = model.shift * 1e9
        figures["t_gate_ns"] = model.gate * 1e9
        figures["gate_charge_pc"] = model.demand_charge * 1e12
        figures["boost_charge_pc"] = model.boost_charge * 1e12
        if times["on"] is not None:
            figures["transistor_t_on_ns"] = times["on"] * 1e9
            figures["t_on_error_pct"] = transition.error_pct(model.total, times["on"])
        off = model_turn_off(corner, HOLD_CODE, levels, held)
        figures["t_off_model_ns"] = off.time * 1e9
        figures["release_charge_pc"] = off.charge * 1e12
        if times["off"] is not None:
            figures["transistor_t_off_ns"] = times["off"] * 1e9
            figures["t_off_error_pct"] = transition.error_pct(off.time, times["off"])
        figures["final_out_v"] = model.final
        figures["settled_out_v"] = model.settled
        figures["transistor_final_out_v"] = final

        # Sampled noise, an estimate
        channel_at_2v = float(np.interp(2.0, on["vin"], on["channel"]))
        figures["noise_estimate_uv_rms"] = sampled_noise(corner, HOLD_CODE, channel_at_2v) * 1e6

    except (BenchError, spice.SimulationError, ron.FitError, transition.TransitionError, ValueError) as error:
        say(str(error))
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            say(f"{name} is not a finite number")
            return 1
        print(f"{name} = {value:.6g}")
    say("noise_estimate_uv_rms is an estimate from .noise of the channel's resistance, not a transient figure")
    say(f"finished in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
