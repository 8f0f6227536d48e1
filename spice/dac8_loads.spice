* dac8_loads: the output, dump and calibration loads, res_high_po, all made of one
* 18 kOhm segment (w = 1.41 um, l = 77 um: 230 Ohm/um of body plus 278 Ohm of heads at tt)
* so that they ratio to each other and, by width, to the reference's R1.
* R_L = 18 kOhm: a full-scale step into 2 pF settles to 0.5 LSB in 6.23 tau; at ss_hot
*   R_L is 21.1 kOhm and tau 43.4 ns, so 270 ns of the 300 ns budget (20 kOhm would take 300).
* R_D = R_L: DUMP sits at the complement of OUT, so every unit sees the same drain voltage.
* R_A = R_B = 4 R_L = 72 kOhm, four segments each: a 16-LSB unit puts about 0.2 V on CALA or
*   CALB, one LSB there (LSB_cal) is 12.5 mV. The segments of R_A and R_B interleave in the
*   layout (A B A B ...), so gradients cancel; the load swap of the calibration removes the
*   rest of their mismatch.
* Bodies at VSS (p-substrate under the poly).
.subckt dac8_loads VSS OUT DUMP CALA CALB
xRL OUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRD DUMP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRA1 CALA NA1 VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRA2 NA1 NA2 VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRA3 NA2 NA3 VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRA4 NA3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRB1 CALB NB1 VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRB2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRB3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=1.41 l=77
xRB4 NB3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=77

.ends dac8_loads
