# Hold DAC range

The first DAC unit was 5 nA at tt. The code sweep then put the calibrated codes at 2 (tt) and 0 (ss_cold
and ff_hot), and code 0 gave 2.98 V at ss_cold, above the plan's 2.9 V. The unit was cut to about 2 nA
by giving the NUNIT diode eight units, which moves the calibrated codes to 3 (ss_cold), 9 (tt), 10
(ss_hot) and 4 (ff_hot).

At ff_hot code 0 also drew 35 nA instead of two units' 13 nA: the series switches of the off units leaked.
The switches are now 1 um / 2 um devices of fixed size, whose leakage stays in the pA.
