* dac8_subdac: the measurement sub-DAC, cells of the reference's own mirror of 1, 1/2, 1/4
* and 1/8 LSB. Each cell always conducts: its three active-low switches send it to CALA,
* CALB or DUMP (review R3), so its cascode never collapses and stores no charge.
* Every source device is the LSB cell's own M1 (pfet_01v8 W=1 L=3.25), so the weights do not
* depend on how V_th moves with L or W (a first cut of one L = 12 um device per cell came out
* at 0.37 of its weight: notes/subdac-long-devices.md):
*   1 LSB:   two strings of two in series, in parallel (4 devices: sigma 2.5 %, 0.025 LSB)
*   1/2 LSB: two in series; 1/4 LSB: four in series; 1/8 LSB: eight in series.
* Cascodes: the LSB cell's M2 (W=1 L=1), stacked as the sources are, so V_SG matches the units.
* Switches as the array's, pfet_01v8_lvt L = 0.35 um, W = 1 um (at most 174 nA each).
.subckt dac8_subdac VDD VBP VBC CALA CALB DUMP SSA0 SSB0 SSD0 SSA1 SSB1 SSD1 SSA2 SSB2 SSD2
+ SSA3 SSB3 SSD3
* cell 3: 1 LSB
xM1_300 M1_30_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_301 N13 VBP M1_30_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_310 M1_31_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_311 N13 VBP M1_31_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_300 M2_30_1 VBC N13 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_301 NS3 VBC M2_30_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_310 M2_31_1 VBC N13 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_311 NS3 VBC M2_31_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cell 2: 1/2 LSB
xM1_200 M1_20_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_201 N12 VBP M1_20_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_200 M2_20_1 VBC N12 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_201 NS2 VBC M2_20_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cell 1: 1/4 LSB
xM1_100 M1_10_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_101 M1_10_2 VBP M1_10_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_102 M1_10_3 VBP M1_10_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_103 N11 VBP M1_10_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_100 M2_10_1 VBC N11 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_101 M2_10_2 VBC M2_10_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_102 M2_10_3 VBC M2_10_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_103 NS1 VBC M2_10_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cell 0: 1/8 LSB
xM1_000 M1_00_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_001 M1_00_2 VBP M1_00_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_002 M1_00_3 VBP M1_00_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_003 M1_00_4 VBP M1_00_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_004 M1_00_5 VBP M1_00_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_005 M1_00_6 VBP M1_00_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_006 M1_00_7 VBP M1_00_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM1_007 N10 VBP M1_00_7 VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_000 M2_00_1 VBC N10 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_001 M2_00_2 VBC M2_00_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_002 M2_00_3 VBC M2_00_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_003 M2_00_4 VBC M2_00_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_004 M2_00_5 VBC M2_00_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_005 M2_00_6 VBC M2_00_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_006 M2_00_7 VBC M2_00_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM2_007 NS0 VBC M2_00_7 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of cell c: SSAc to CALA, SSBc to CALB, SSDc to DUMP
xSA3 CALA SSA3 NS3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSB3 CALB SSB3 NS3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSD3 DUMP SSD3 NS3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSA2 CALA SSA2 NS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSB2 CALB SSB2 NS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSD2 DUMP SSD2 NS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSA1 CALA SSA1 NS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSB1 CALB SSB1 NS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSD1 DUMP SSD1 NS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSA0 CALA SSA0 NS0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSB0 CALB SSB0 NS0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xSD0 DUMP SSD0 NS0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, planned floorplan, 0.1 fF/um (met1 to met3 over the substrate);
* plain capacitors, removed once the sub-DAC is drawn. It sits beside the grid, between the
* loads and the comparator: CALA and CALB pass it as a pair (30 um each), and its DUMP tap
* runs back to the DUMP net at the loads (30 um). To node 0, since the block has no VSS port.
cw_cala CALA 0 3f
cw_calb CALB 0 3f
cw_dump DUMP 0 3f
.ends dac8_subdac
