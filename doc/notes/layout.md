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

After the circuit changes (the off follower among the VSSH devices, sixteen keeper devices, M37 at 64 um,
C_off 12 x 12 um, C_on 14 x 14 um, M_on at 4 um) the script passed DRC and LVS at its first run; only the
router's restart order changed.
