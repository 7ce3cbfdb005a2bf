"""Block fixtures of the model bench"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "channel.spice"

# Transition load of the specification, as in the transition bench
TAP_VOLTAGE = 4.0
SOURCE_OHM = 50.0
LOAD_OHM = 1e3
LOAD_FARAD = 20e-12

# Ron test current, IN to OUT, as in the ron bench
TEST_CURRENT = 100e-6

# Board filter and ADC sampling capacitor
FILTER_OHM = 10e3
SAMPLE_FARAD = 5e-12

# Pair fit: IN and OUT held apart by this much while G is forced
PAIR_DROP = 0.05

# OUT levels at which the channel's drain is tabled for the turn-off; OUT's on level is added to them. Between
# 2 V and the on level the table is coarse: the channel is still well on there, and its drain nearly linear
DRAIN_LEVELS = (0.0, 1.0, 2.0)


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"hold code {code} is not 4 bits")
    return [(code >> bit) & 1 for bit in range(4)]


def supplies(code, dac_from_buffers=False):
    """Supplies, bias and the hold DAC at a fixed code."""
    lines = [".include " + str(CHANNEL),
             "vdl VDDL 0 {vdd}", "vdh VDDH 0 {vddh}", "vsh VSSH 0 {vssh}", "ibs VDDL IBIAS {ibias}",
             "xbias IBIAS NUNIT NCMP PCAS VDDH VDDL 0 bias_gen"]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vd{bit} D{bit} 0 {{{level}*vdd}}")
    lines.append("xdac D0 D1 D2 D3 NUNIT PHOLD NHOLD VDDH VSSH VDDL 0 hold_dac")
    return lines


def channel(name, tap, out, enable):
    return f"x{name} {tap} {out} {enable} PCAS NHOLD PHOLD VDDL VDDH VSSH 0 channel"


def latch_start(name, conducting):
    """A .nodeset for the channel's sense latch, which a transient edge sets and an operating point alone
    can resolve either way: conducting starts it set, with S released; otherwise clear, with S on its shunt."""
    sense, conducts, shunt = (0, 1.8, 0) if conducting else (1.8, 0, 1.8)
    return f".nodeset v(x{name}.xshift.sense)={sense} v(x{name}.xshift.conducts)={conducts} v(x{name}.sh)={shunt}"


def released(name):
    return latch_start(name, True)


def held(name):
    return latch_start(name, False)


def node(name, inner):
    """A node inside channel instance name, as ngspice names it after flattening."""
    return f"x{name}.xswitch.{inner}"


def ron_deck(code, step=0.25):
    """The driver's V_GS and the channel's drop over the input range, with the test current drawn from OUT."""
    circuit = supplies(code) + [
        "ven EN 0 {vdd}", "vin IN 0 2", channel("ron", "IN", "OUT", "EN"), released("ron"), f"itest OUT 0 {TEST_CURRENT:g}"]
    control = ["op",
               f"let vgs_hold = v({node('ron', 'g')}) - v({node('ron', 's')})",
               "print vgs_hold",
               f"dc vin 0 4 {step:g}",
               f"let vgs = v({node('ron', 'g')}) - v({node('ron', 's')})",
               "let drop = v(in) - v(out)",
               "wrdata ron.txt vgs drop"]
    return circuit, control


def pair_deck(code):
    """The switch pair's current at a fixed drop from IN to OUT, against its forced V_GS."""
    circuit = supplies(code) + [
        "ven EN 0 {vdd}", "vin IN 0 2", f"vout OUT 0 {2 - PAIR_DROP:g}", channel("pair", "IN", "OUT", "EN"), released("pair"),
        f"vg {node('pair', 'g')} 0 5"]
    control = ["dc vg 4.2 6.2 0.25",
               f"let pair_vgs = v({node('pair', 'g')}) - v({node('pair', 's')})",
               "let pair_current = -i(vin)",
               "wrdata pair.txt pair_vgs pair_current"]
    return circuit, control


def tap_deck(code):
    """Net DC current into a tap over the input range, the channel on with only the ADC capacitor on its OUT,
    and off with OUT at 0 V, then at 4 V."""
    circuit = supplies(code) + [
        "ven_on EN_ON 0 {vdd}", "ven_off EN_OFF 0 0",
        "vtap TAP 0 0", channel("tapon", "TAP", "OUT_ON", "EN_ON"), released("tapon"), f"cadc OUT_ON 0 {SAMPLE_FARAD:g}",
        "vtapoff TAP_OFF 0 0", "vout_off OUT_OFF 0 0", channel("tapoff", "TAP_OFF", "OUT_OFF", "EN_OFF")]
    control = ["dc vtap 0 4 1",
               "let tap_on = -i(vtap)",
               "wrdata tap_on.txt tap_on",
               "dc vtapoff 0 4 1",
               "let tap_off_low = -i(vtapoff)",
               "wrdata tap_off_low.txt tap_off_low",
               "alter vout_off dc = 4",
               "dc vtapoff 0 4 1",
               "let tap_off_high = -i(vtapoff)",
               "wrdata tap_off_high.txt tap_off_high"]
    return circuit, control


def states_deck(code):
    """End states of a turn-on under the transition load: the channel on and the channel off."""
    circuit = supplies(code) + [
        "ven_on EN_ON 0 {vdd}", "ven_off EN_OFF 0 0",
        f"vts TS 0 {TAP_VOLTAGE:g}", f"rts_on TS IN_ON {SOURCE_OHM:g}", f"rts_off TS IN_OFF {SOURCE_OHM:g}",
        channel("ton", "IN_ON", "OUT_ON", "EN_ON"), released("ton"), f"rl_on OUT_ON 0 {LOAD_OHM:g}",
        channel("toff", "IN_OFF", "OUT_OFF", "EN_OFF"), f"rl_off OUT_OFF 0 {LOAD_OHM:g}"]
    probes = {"gate_on": node("ton", "g"), "source_on": node("ton", "s"), "out_on": "OUT_ON",
              "gate_off": node("toff", "g"), "source_off": node("toff", "s"), "out_off": "OUT_OFF"}
    control = ["op"] + [f"let {name} = v({where})" for name, where in probes.items()]
    control.append("print " + " ".join(probes))
    return circuit, control


def ramp_deck(code, gate_start, gate_stop, ramp_seconds, hold=5e-9):
    """The gate forced from its off level to its on level under the transition load without its
    capacitor, over about the time that the boost takes: the charge that the gate takes, and the level
    of OUT at each charge. The current before the ramp is the driver's static current."""
    stop = hold + ramp_seconds + hold
    circuit = supplies(code) + [
        "ven EN 0 {vdd}",
        f"vts TS 0 {TAP_VOLTAGE:g}", f"rts TS IN {SOURCE_OHM:g}",
        channel("ramp", "IN", "OUT", "EN"), held("ramp"), f"rl OUT 0 {LOAD_OHM:g}",
        f"vg {node('ramp', 'g')} 0 dc {gate_start:.6g} pwl(0 {gate_start:.6g} {hold:g} {gate_start:.6g} "
        f"{hold + ramp_seconds:g} {gate_stop:.6g})",
    ]
    control = [f"save OUT {node('ramp', 'g')} vg#branch",
               f"tran 0.05n {stop:g} 0 0.1n",
               "let gate = v(" + node("ramp", "g") + ")",
               "let gate_current = -i(vg)",
               "wrdata ramp.txt gate gate_current v(out)"]
    return circuit, control


def buffered(name, node_name, wave):
    """A select source into a kit buffer, as the logic gives it."""
    return [f"v{name} {name}_SRC 0 {wave}",
            f"xb{name} {name}_SRC 0 0 VDDL VDDL {node_name} sky130_fd_sc_hd__buf_2"]


def edge_source(name, node_name, start, falls=None):
    """A select edge: a 1 ns ramp up at start, and down at falls if given."""
    wave = f"pwl(0 0 {start:g} 0 {start + 1e-9:g} {{vdd}}"
    if falls is not None:
        wave += f" {falls:g} {{vdd}} {falls + 1e-9:g} 0"
    return buffered(name, node_name, wave + ")")


def fall_source(name, node_name, falls):
    """A deselect edge: high from the start, then a 1 ns ramp down at falls."""
    return buffered(name, node_name, f"pwl(0 {{vdd}} {falls:g} {{vdd}} {falls + 1e-9:g} 0)")


def boost_deck(code, gate_level, start, stop):
    """The on driver's boost into the gate held at gate_level, with IN and OUT at GND."""
    circuit = supplies(code) + edge_source("en", "EN", start) + [
        "vin IN 0 0", "vout OUT 0 0",
        channel("boost", "IN", "OUT", "EN"),
        f"vg {node('boost', 'g')} 0 {gate_level:.6g}",
    ]
    control = ["save EN xboost.on vg#branch",
               f"tran 0.1n {stop:g} 0 5n",
               "let gate_current = i(vg)",
               "wrdata boost.txt v(en) v(xboost.on) gate_current"]
    return circuit, control


def release_deck(code, holds, falls, stop):
    """The drivers' and clamps' pull on the gate as the select falls, for one channel at each held state:
    holds gives (gate, source) pairs, with IN and OUT held at the source level. The on driver's hold
    current stops, its boost capacitor swings back and the off driver takes charge out."""
    circuit = supplies(code) + fall_source("en", "EN", falls)
    saves, lets, columns = ["EN"], [], ["v(en)"]
    for index, (gate, source) in enumerate(holds):
        name = f"release{index}"
        circuit += [f"vin{index} IN{index} 0 {source:.6g}", f"vout{index} OUT{index} 0 {source:.6g}",
                    channel(name, f"IN{index}", f"OUT{index}", "EN"), released(name),
                    f"vg{index} {node(name, 'g')} 0 {gate:.6g}"]
        saves.append(f"vg{index}#branch")
        lets.append(f"let gate_current{index} = i(vg{index})")
        columns.append(f"gate_current{index}")
    control = ["save " + " ".join(saves), f"tran 0.1n {stop:g} 0 2n", *lets, "wrdata release.txt " + " ".join(columns)]
    return circuit, control


def drain_levels(out_on):
    """The OUT levels of the drain fixture, the fixed ones and OUT's on level, and the index of the on
    level among them, where the gate is also tabled."""
    on_level = round(out_on, 4)
    levels = tuple(sorted(set(DRAIN_LEVELS) | {on_level}))
    return levels, levels.index(on_level)


def drain_deck(code, gate_start, gate_stop, out_on, fast, hold=5e-9):
    """With the select low, so that the shunt holds S down, the gate of one channel for each OUT level is
    forced from its on level to its off level in fast seconds, about as fast as the off driver takes it,
    with OUT held at that level and IN behind the tap's source resistance: the current that the channel
    draws from OUT at each gate level. One more channel, with OUT at its on level, has its gate forced
    down in twice that time; the two ramps at that level part the current that the gate's capacitance
    takes from the current that its clamps and drivers carry at rest."""
    def ramp(seconds):
        return (f"dc {gate_start:.6g} pwl(0 {gate_start:.6g} {hold:g} {gate_start:.6g} "
                f"{hold + seconds:g} {gate_stop:.6g})")

    levels, _ = drain_levels(out_on)
    circuit = supplies(code) + ["ven EN 0 0", f"vts TS 0 {TAP_VOLTAGE:g}"]
    saves, lets, columns = [], [], []
    ramps = [(f"drain{index}", level, fast) for index, level in enumerate(levels)] + [("slow", out_on, 2 * fast)]
    for name, level, seconds in ramps:
        circuit += [f"rts_{name} TS IN_{name} {SOURCE_OHM:g}", f"vout_{name} OUT_{name} 0 {level:.6g}",
                    channel(name, f"IN_{name}", f"OUT_{name}", "EN"),
                    f"vg_{name} {node(name, 'g')} 0 {ramp(seconds)}"]
        saves += [f"vg_{name}#branch", f"vout_{name}#branch"]
        lets += [f"let removed_{name} = i(vg_{name})", f"let drain_{name} = -i(vout_{name})"]
        columns += [f"removed_{name}", f"drain_{name}"]
    control = ["save " + " ".join(saves), f"tran 0.05n {hold + 2 * fast + hold:g} 0 0.1n", *lets,
               "wrdata drain.txt " + " ".join(columns)]
    return circuit, control


def turn_on_deck(code, start, falls, stop):
    """The transistors' own turn-on and turn-off under the transition load."""
    circuit = supplies(code) + edge_source("en", "EN", start, falls) + [
        f"vts TS 0 {TAP_VOLTAGE:g}", f"rts TS IN {SOURCE_OHM:g}",
        channel("dut", "IN", "OUT", "EN"), f"rl OUT 0 {LOAD_OHM:g}", f"cl OUT 0 {LOAD_FARAD:g}",
    ]
    control = [f"save EN OUT xdut.on {node('dut', 'g')} {node('dut', 's')}",
               f"tran 0.2n {stop:g} 0 10n",
               f"let gate = v({node('dut', 'g')})",
               f"let source = v({node('dut', 's')})",
               "wrdata turn_on.txt v(en) v(out) v(xdut.on) gate source"]
    return circuit, control


def noise_deck(code, tap_voltage, switch_ohm=None):
    """Output noise on the ADC capacitor with the tap behind the board filter, which is made silent, so
    that only the channel is heard. With switch_ohm the channel is a plain resistor of that value."""
    circuit = supplies(code) + [
        "ven EN 0 {vdd}",
        f"vtap TAP 0 dc {tap_voltage:g} ac 1",
        f"rf TAP IN {FILTER_OHM:g} noisy=0",
        f"cadc OUT 0 {SAMPLE_FARAD:g}",
    ]
    if switch_ohm is None:
        circuit += [channel("noise", "IN", "OUT", "EN"), released("noise")]
    else:
        circuit.append(f"rsw IN OUT {switch_ohm:.6g}")
    control = ["option sparse",
               "noise v(out) vtap dec 20 1 100g",
               "setplot noise2",
               "print onoise_total",
               "setplot noise1",
               "wrdata noise_density.txt onoise_spectrum"]
    return circuit, control
