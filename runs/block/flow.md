# The bus block: flow summary

Made by `python -m nimbleswing.block --jobs 6 --report runs/block` at ba0f56a, whose flow ran `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk WORK_HOME=build/block/flow FLOW_HOME=$FLOW_HOME NUM_CORES=6`.

- Cell area 1346 um^2 (the flow's design area, fill cells aside), 12.4% of the 10886 um^2 of rows at the two ends; the core is 319363 um^2, most of it the run, which holds no rows.
- Detailed router's violations at the end: 0.
- Flow time: 89 s in all.

| step | seconds |
|---|---|
| 1_2_yosys | 0.3 |
| 1_synth | 0.7 |
| 2_1_floorplan | 0.8 |
| 2_2_floorplan_macro | 0.7 |
| 2_3_floorplan_tapcell | 0.7 |
| 2_4_floorplan_pdn | 0.7 |
| 3_1_place_gp_skip_io | 0.6 |
| 3_2_place_iop | 0.7 |
| 3_3_place_gp | 0.9 |
| 3_4_place_resized | 0.9 |
| 3_5_place_dp | 0.7 |
| 4_1_cts | 2.8 |
| 5_1_grt | 6.9 |
| 5_2_route | 15.9 |
| 5_3_fillcell | 0.8 |
| 6_1_fill | 0.7 |
| 6_1_merge | 4.2 |
| 6_report | 3.7 |
