* array_nodes: capacitance of the nodes that move, on dac8_array alone (reviews R6, R7)
* Bias as the reference gives it: VBP from a diode-connected replica of 32 sources at 32 LSB
* currents (174 nA each), VBC = VBP - 0.34 V as in dac8_bgr, both held at AC ground. Every
* node is held by a source at its working voltage, and its capacitance is Im(Y)/omega at
* 1 MHz: devices (junctions, channels of the on switches) and, extracted, the wiring. The
* reference's own bias impedance adds to OUT's figure (benches/array_dc.sp measures that;
* notes/array-layout-out-cap.md).
* xo: every unit but the spare on OUT (0.8 V), the spare on DUMP: the OUT node, review R6
*     (architecture: <= 100 fF extracted).
* xc: calibration configuration 1 of unit 0: unit 0 on CALA, the binary units and the spare
*     on CALB, the other units on DUMP; CALA and CALB at 0.2 V (review R7: everything on a
*     CAL node <= 120 fF with the comparator, the sub-DAC and R_A's own capacitance).
vvdd vdd 0 {vdd}
iref vbp 0 5.57u
xrep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=32
vbcs vbp vbc dc 0.34
* VBP and VBC held at AC ground, so that each figure is its node's own capacitance, not
* what the bias network's impedance at 1 MHz makes of the cascodes' gate overlap
cbp vbp 0 1u
cbc vbc 0 1u
vout out 0 dc 0.8 ac 1
vdump dump 0 dc 0.8
vcalao calao 0 dc 0.2
vcalbo calbo 0 dc 0.2
xo vdd vbp vbc
+ out dump calao calbo 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd
+ dac8_array
voutc outc 0 dc 0.8
vdumpc dumpc 0 dc 0.8
vcala cala 0 dc 0.2 ac 1
vcalb calb 0 dc 0.2
xc vdd vbp vbc
+ outc dumpc cala calb vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vdd vdd
+ vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0
+ 0 0 0
+ dac8_array
.control
set num_threads=1
save i(vout) i(vcala) i(vcalb)
ac lin 1 1meg 1meg
let w = 2 * 3.14159265 * 1e6
let out_ff = abs(imag(i(vout))) / w * 1e15
let cala_ff = abs(imag(i(vcala))) / w * 1e15
echo out_ff = "$&out_ff"
echo cala_ff = "$&cala_ff"
alter vcala ac = 0
alter vcalb ac = 1
ac lin 1 1meg 1meg
let calb_ff = abs(imag(i(vcalb))) / (2 * 3.14159265 * 1e6) * 1e15
echo calb_ff = "$&calb_ff"
.endc
.end
