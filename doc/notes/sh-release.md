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
