# Level shifter

Design failures met while the level_shifter was built, with their cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| ON never rose | A NAND stack node and an RC node shared the name `n3`, which shorted the boost delay | Unique node names |
| PCAS dipped 2.4 V at each edge, taking OFF to VDDH - 4.9 V | Cascode gate coupling onto the high-impedance PCAS line | 0.24 pF of local decoupling from PCAS to VDDH and smaller OFF-side cascodes |
| OFF_N rose to VDDH - 1.9 V during 1 ms at ff_hot with VDDL and IBIAS absent | The clamp's subthreshold current lifted OFF_N with nothing sinking it | A hold path that conducts only while PCAS is undriven |
| ON 0.36 V above VSSH at ss_cold during power-up | The output loads pulled the chain's nodes below GND, and ON_N followed VSSH | A small internal latch with a skew capacitor, and buffered outputs |
| Internal latch drew 70 uA and would not flip, then flipped slowly at ss_cold | Ratio fight between pull-up and latch | Weak latch devices, a kick capacitor, and the restoring pull-up driven so that it turns off first |
| OFF_N rise 6.4 to 7.6 ns | The power-up capacitor on OFF_N | Wider pull-down and latch devices |
| OFF_N drifted below PCAS to VDDH - 4.83 V at ss_cold | Leakage through the off cascode's n-well | An NMOS floor at PCAS, with its body on OFF_N, and the same for OFF |
| That floor's p-well forward-biased 0.55 V | OFF_N rose while its clamp node lagged | A PMOS pulls the clamp node to VDDH, and the clamp diodes' n-wells sit on VDDH |
| A hold-path drain forward-biased 0.55 V | Its n-well followed a lower node when PCAS arrived | Its n-well moved to VDDH |
| Pull-down drains 0.48 V below GND | Their own gate edges coupled through while the cascodes were off | Plain MIM capacitors from those drains to GND |
| NAND stack nodes 0.32 V below GND | Both series devices off while one gate fell | The late-switching input moved to the top device |
| A chain node 0.305 V above VDDL = 0 at ss_cold hold | Too weak a pull-down | Wider device |
| Step delays 10.35 to 30.5 ns at the corner crossings | One resistor value for every step | Each step has its own resistor |

The chain is built from thick devices rather than 1.8 V devices, and its delays are RC cells of kit
high-resistance poly and MIM, each fast to reset.
