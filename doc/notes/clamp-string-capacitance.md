# Clamp strings on the extracted channel

The first extraction of the drawn channel (C_on 9 x 9 um, M_on 2 um / 0.5 um) met the mux's rows but not
the vgs bench: at ss_cold the settled V_GS with 4 V in read 2.342 V, still rising at 94 mV/us, and over
mismatch it fell to 1.414 V (vgs bench on the extracted channel, nominal and 20 seeds). The driver bench
on the same extraction showed why. When the switch turned on with 4 V in and OUT at 0 V, S rose by 4 V
within about 150 ns, after the boost had decayed. V_GS reached only 1.7 V, fell to about 1.4 V and stayed
there for about 10 us (ss_cold, code 8).

Each clamp node (T, N1 to N3, P1 to P3, F1 to F4) is the body of an lvt diode in its own isolated p-well,
or the n-well of a follower, and the extraction gives these wells and their wires about 160 fF to VDDH,
VSSH and GND. The schematic has none of it. On a 4 V step of S every one of these nodes must rise by 4 V,
and the only charge above S comes from G, through M11 and the forward-biased diodes. The hold current
(about 0.1 uA) then needs tens of microseconds to restore G.

Capacitors from the clamp nodes to S were tried on the extracted netlist (50 fF and 100 fF on each node):
they made both cases worse, because each boost must then charge them as the nodes move from S to their
levels above it. A larger C_on did help:

| C_on, M_on length | V_GS 19.4 us after a 4 V turn-on, ss_cold | Peak V_GS, ss_cold |
|---|---|---|
| 9 x 9 um, 0.5 um | 2.17 V | 3.42 V |
| 12 x 12 um, 1 um | 2.63 V | 3.65 V |
| 14 x 14 um, 1 um | 2.97 V | 4.09 V |
| 14 x 14 um, 2 um | 2.97 V | 3.89 V |
| 16 x 16 um, 2 um | 2.99 V | 4.64 V |

(driver bench on the extracted channel at a fixed code of 8, with C_on and M_on edited in the extracted
netlist). The design takes C_on 14 x 14 um with M_on and M4X at 4 um: the longer device keeps the boost
running while S rises and holds the peak at ff_cold to 4.56 V (vgs bench, extracted, nominal), against
4.89 V at 2 um.

What remains is on the pending list: the same lagging wells forward-bias some junctions for a short while
on the edges (an lvt clamp diode's body, the wells of the detectors' limiters DC and DFC, and the OUT-side
drain of the switch pair while the slower boost lifts G), so `rating_margin_v` is about -0.3 V on the
extracted channel. A fix has to give the clamp strings their charge from a node other than G, or draw them
with much less capacitance to fixed nets.
