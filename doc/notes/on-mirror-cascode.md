# On-driver mirror without a cascode

The plan gave the on-driver's 1:4 PMOS mirror a wide-swing cascode whose gate sat at a fixed bias
PCASH from bias_gen. In the first transition run at tt the reference leg's cascode limited the current
that M_on could draw during the boost, so M_on pulled the mirror gate PG down to 0.8 V. That put 7.2 V on
the gate of the mirror devices, beyond their 5.5 V rating, and the output current collapsed.

A fixed-gate cascode on the output side would also cap the boost current at a few microamperes, because
its gate-source voltage can never exceed VDDH minus PCASH.

Fix: the mirror is a plain 1:4 pair of thick PMOS devices, 4 um long. At the hold current they are in weak
inversion and need only about 0.1 V across them, so G can still reach VDDH - 0.3 V. PCASH and its
generator were removed from bias_gen and from every port list. The ron bench measures the cost in
flatness (`ron_ratio`).
