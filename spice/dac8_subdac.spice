* dac8_subdac: the measurement sub-DAC, cells of the reference's own mirror of 1, 1/2, 1/4
* and 1/8 LSB. Each cell always conducts: its three active-low switches send it to CALA,
* CALB or DUMP (review R3), so its cascode never collapses and stores no charge.
* The source devices share one length, L = 12 um, and scale by width (W/L = 1/3 of an LSB
* cell's times the weight): sixteen times an LSB cell's area for the 1-LSB cell, so its
* mismatch (about 1.2 % sigma, 0.012 LSB) stays inside the 1/32-LSB step budget.
* The cascodes keep the LSB cell's V_SG: W = 1 um, L = 1 um divided by the weight.
* Switches as the array's, pfet_01v8_lvt L = 0.35 um, W = 1 um (at most 174 nA each).
.subckt dac8_subdac VDD VBP VBC CALA CALB DUMP SSA0 SSB0 SSD0 SSA1 SSB1 SSD1 SSA2 SSB2 SSD2
+ SSA3 SSB3 SSD3
* cell 3: 1 LSB
xM13 N13 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM23 NS3 VBC N13 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cell 2: 1/2 LSB
xM12 N12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xM22 NS2 VBC N12 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cell 1: 1/4 LSB
xM11 N11 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM21 NS1 VBC N11 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cell 0: 1/8 LSB
xM10 N10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xM20 NS0 VBC N10 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
.ends dac8_subdac
