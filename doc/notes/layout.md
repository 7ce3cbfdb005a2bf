# Layout of the channel core

Failures met while analog_switch was drawn in its Magic Tcl script, with the fix that the script carries.

| Failure | Fix |
|---|---|
| Deep n-well edge rules at the switch pair's well | The deep n-well is drawn to its rule beyond every well it holds |
| Isolated p-wells of equal neighbours merged in extraction | Each lvt diode keeps its own p-well and tap, apart from its neighbours |
| via2 on short metal 2 (via2.5) and stacked vias (via2.4a) | Metal 2 pads sized to the enclosure rule, vias offset where they stack |
| MIM spacing (capm.11) and metal 3 spacing beside a MIM (met3.3c) | Wider gaps in the stack of capacitors, and each bottom plate's branch leaves on the side away from its neighbour |
| Contact and implant rules at tap edges (licon.9, psdm.5a) | Taps moved clear of the opposite implant |
| Metal 3 notches and minimum area (met3.2) | Straight straps and merged pads |
| Labels read on the wrong layer | Port labels placed on plain metal, never over a via |
| The keeper's stack of 20 um devices does not fit one row | Folded as series pairs over several rows |
| Mirror devices of one finger cannot be placed common-centroid | Mirror devices drawn as 1 um unit fingers with dummies at both ends |
| The script's router finds no room for a net | The net is moved to the front of the routing order and the plan starts again |
| A thin clamp diode's p-tap ring came out under both implants, with the p-implant 0.005 um beyond it (psd.5a: 0.125 um): Magic turns a p-tap that n-well is painted over into an n-tap, and erasing the n-well does not turn it back | The deep n-well's n-well is painted around the isolated p-wells, never over them |
| A thin ring 0.15 um from the high-voltage implant, which Magic draws over the whole of the deep n-well's n-well (hvdifftap.23: 0.18 um) | A thin row's ring sits 0.05 um further inside its well, 0.2 um from the implant |

The sign-off's DRC does not report either of these two. A KLayout script run outside the project,
which checks just these two rules as the kit's rule book states them, found no fault in the layout of
commit 6aaf09d.

After the circuit changes (the off follower among the VSSH devices, sixteen keeper devices, M37 at 64 um,
C_off 12 x 12 um, C_on 14 x 14 um, M_on at 4 um) the script passed DRC and LVS at its first run; only the
router's restart order changed.

## Clearances of the quiet nodes

The script's router kept every net 0.7 um from every other, so high-impedance nodes ran beside swinging
ones: G to DFN 10.9 fF, D to DF 12.4 fF, B to PG 5.5 fF (extraction of commit 62d2f09). G, S, B, BP, NG and
the keeper's inner nodes now keep 2 um from the clamp strings, the detectors, PB, FB and the mirror lines,
and 0.7 um from everything else. `make couplings` prints the coupling of each swinging node to G, S, B and
BP from the last sign-off run's extraction, with `layout/couplings.py`.

| Failure | Fix |
|---|---|
| Wider clearances left no room for the routes of DC, DFC and FB | The detectors' limit diodes M30 and M38 moved to a small row of their own on the first shelf |
| The first shelf grew to 171 um wide | PB's switch and the two catches moved to the shelf of the off driver's mirror |

Coupling of the swinging nodes to the quiet ones, printed by `make couplings` from the extraction of the
clean-clone sign-off run of commit c0f09f1. G to DFN was 10.9 fF before the clearances.

| Node | to G (fF) | to S (fF) | to B (fF) | to BP (fF) | Sum (fF) |
|---|---|---|---|---|---|
| T | 2.69 | 0.72 | 1.49 | 0.76 | 5.66 |
| N1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| N2 | 0.01 | 0.00 | 0.01 | 0.00 | 0.01 |
| N3 | 0.15 | 1.74 | 0.20 | 0.00 | 2.09 |
| P1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| P2 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| P3 | 0.31 | 4.07 | 0.34 | 0.29 | 5.02 |
| PB | 0.18 | 0.74 | 0.27 | 0.32 | 1.52 |
| D | 0.58 | 0.33 | 0.34 | 0.00 | 1.26 |
| DF | 0.49 | 0.58 | 0.38 | 0.08 | 1.53 |
| DFN | 0.35 | 0.53 | 0.00 | 0.21 | 1.09 |
| PG | 0.30 | 0.38 | 1.46 | 0.65 | 2.79 |
| PC | 1.46 | 0.12 | 0.82 | 0.31 | 2.71 |
