# The bus block's run length, wire load and supplies

Made by `python -m nimbleswing.block --jobs 6 --report runs/block` at ba0f56a.

| bit | net | driver | receiver | routed length (um) | OpenRCX C (fF) | length x setRC Metal3 (fF) | ratio | Metal3 track from the shield | result |
|---|---|---|---|---|---|---|---|---|---|
| 0 | bus[0] | drv_0 | rcv_0 | 3433.5 | 794.4 | 627.8 | 1.265 | -3 | met |
| 1 | bus[1] | drv_1 | rcv_1 | 3429.9 | 795.0 | 627.1 | 1.268 | -2 | met |
| 2 | bus[2] | drv_2 | rcv_2 | 3421.2 | 793.9 | 625.5 | 1.269 | -1 | met |
| 3 | bus[3] | drv_3 | rcv_3 | 3411.1 | 529.9 | 623.7 | 0.850 | -4 | met |
| 4 | bus[4] | drv_4 | rcv_4 | 3447.1 | 532.7 | 630.2 | 0.845 | +4 | met |
| 5 | bus[5] | drv_5 | rcv_5 | 3452.8 | 799.8 | 631.3 | 1.267 | +2 | met |
| 6 | bus[6] | drv_6 | rcv_6 | 3506.6 | 803.8 | 641.1 | 1.254 | +3 | met |
| 7 | bus[7] | drv_7 | rcv_7 | 3514.2 | 805.1 | 642.5 | 1.253 | +1 | met |

Least capacitance: bus[3], 529.9 fF (limit 500 fF).

Antenna diodes on the bus: none.

Hand figure for the bit with the least capacitance, bit 3: 3411.1 um x 0.1828 fF/um (setRC.tcl, Metal3) = 623.7 fF; OpenRCX gives 529.9 fF, -15.0% (limit 20%).

| supply pin | net | own special shapes touching | other nets touching |
|---|---|---|---|
| drv_4/VDDL | VDDL | 1 | none |
| drv_5/VDDL | VDDL | 1 | none |
| drv_6/VDDL | VDDL | 1 | none |
| drv_7/VDDL | VDDL | 1 | none |
| rcv_4/REF | REF | 1 | none |
| rcv_5/REF | REF | 1 | none |
| rcv_6/REF | REF | 1 | none |
| rcv_7/REF | REF | 1 | none |

Result: every check met.
