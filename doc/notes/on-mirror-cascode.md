# On-driver mirror and its cascode

The plan gave the on-driver's PMOS mirror a wide-swing cascode whose gate sat at a fixed bias PCASH from
bias_gen. In the first transition run at tt the reference leg's cascode limited the current that M_on
could draw during the boost, so M_on pulled the mirror gate PG down to 0.8 V. That put 7.2 V on the gate
of the mirror devices, beyond their 5.5 V rating, and the output current collapsed. A fixed-gate cascode
on the output side would also cap the boost current at a few microamperes. The first cut therefore used a
plain mirror.

The plain mirror's output resistance made the hold current fall as G rose with the input, so the settled
V_GS moved by more than 50 mV between 0 V and 4 V in, and the flatness of Ron suffered. The cascode came
back in a form that lets the boost pass:

| Failure | Cause | Fix |
|---|---|---|
| V_GS spread over 50 mV from 0 to 4 V in | No cascode on the 1:8 mirror | Cascode M2C on the output, its gate PC biased by a long diode (MPC) that carries the other half of the hold current through M4X, a copy of M_on |
| PC pulled more than 5.5 V below VDDH during the boost | M4X draws the boost current through the long diode | Two PMOS diodes in series from PC to VDDH (M46, M47), off at the hold level |
| Tail detector copy off by DIBL at L = 2 um | The copy M28 sees a different drain voltage from M1 | A cascoded copy (M28C) with its gate on PC |
| PCAS over 5.5 V below VDDH at ss_cold | Five PMOS diodes in the PCAS stack of bias_gen | Four |

The ron bench measures the resulting flatness (`ron_ratio`) and the vgs bench the spread
(`vgs_spread_mv`).
