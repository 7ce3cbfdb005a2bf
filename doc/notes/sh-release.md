# S floating at turn-on

The review of the first cut found that SH fell, releasing S from the shunt, one sequencing step before
ON rose. For those 15 to 20 ns S floated, and the first edge of the boost coupled it past the drain
junctions of the switch pair.

Fix: the NAND that releases SH takes ON itself as its input, so SH falls only once ON is high and the
boost has started to turn the switch on. The stress bench covers both edges (`rating_margin_v`), and a
2 x 2 um MIM capacitor on the NAND's stack node keeps that node from being pulled below GND by the edge of
ON.

The replica has its S on a shunt as well, and the same edge can lift SREP above its grounded drains
before the switch conducts. A 10 x 10 um C_on with a 0.5 um M_on did this at ff_cold by 0.36 V for about
1 ns on the schematic (stress bench, `rating_margin_v` -0.063 V). The final C_on of 14 x 14 um is driven
through a 4 um M_on, which gives G a slower first edge.

## Release on the pair's own V_GS

Releasing SH on ON still let S float for the time that G needs to climb from its off level to the pair's
threshold, and G lifted S through its share of S's capacitance. On the extracted channel this forward-biased
the pair's drains at IN and OUT by up to 0.6 V at ss_cold (margin -0.295 V), and the replica's S over its
grounded drains on every calibration wake (-0.286 V). A capacitor from S to GND only lowers that share, and
the lift still depends on the pair's threshold.

S is now held until the pair itself conducts. A small NMOS (M4 of switch_core, 1 um / 0.5 um) sits in a
p-well at S beside the pair, with its gate on G, so it conducts at the pair's own threshold whatever the
corner and whatever the capacitances. Its drain SNS goes to the level shifter, where an NMOS gated by SH
passes it into a small latch. The latch sets once SNS is pulled to S (held at GND), and the NAND that drives
SH gets a third input from it, so SH falls only after the pair conducts. boost resets the latch while the
channel is off. The replica has the same leaves, so its S is held the same way.

For the time between the pair's threshold and SH falling, the shunt draws charge from the tap through the
pair. The vgs bench prints it for a turn-on with IN and OUT at 4 V (`overlap_charge_pc`) with the time from
CH_EN to SH falling (`overlap_ns`): 0.59 pC and 44 ns at ff_cold, up to 1.56 pC and 51 ns at ss_cold (clean-
clone sign-off run of commit c0f09f1). The tap's 10 kohm and the ADC capacitor recover it well inside the
settling time: the mux bench's settling error is at most 0.908 mV (ff_hot) in the same run.

| Failure | Cause | Fix |
|---|---|---|
| The NAND's lower stack node fell 0.55 V below GND at turn-off | With S at 4 V, the sense pulls SNS up as soon as SH rises, so the latch can drop before ON, and the stack node between two devices that are both off was coupled down by the next gate edge | The latched input sits at the bottom of the stack, and both stack nodes carry a 4 x 4 um MIM capacitor to GND |
