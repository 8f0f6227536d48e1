* array_dc: output resistance and headroom of the unit array (architecture 2)
* Reference and op-amp bias the array; every unit but the spare goes to OUT, which a source
* holds and sweeps. Per LSB cell: R_out = 255 dV/dI over 0.7 to 0.8 V (the plan: >= 6 GOhm).
* Headroom: the change of the full-scale current from V_OUT = 0.80 to 0.85 V in ppm, which
* stays at the output-resistance level only while every device keeps its margin.
* Knee: V_OUT where the full-scale current has fallen 0.1 % below its value at 0.80 V, less
* 0.80 V: the margin of the whole unit stack (sources, cascode, switch) beyond saturation,
* read from node currents, so it holds on the extracted array too (review R6).
* OUT capacitance with every unit on (review R6): Im(Y)/omega of the OUT node at 1 MHz, with
* the array's output held at 0.8 V (R_L is not on OUT here: it is a resistor, not C).
vvdd vdd 0 {vdd}
xbgr vdd 0 vbp vbc tapp tapn 0 dac8_bgr
xop vdd 0 tapp tapn vbp 0 dac8_opamp
xld 0 rl dump cala calb dac8_loads
vout out 0 dc 0.8 ac 1
xarr vdd vbp vbc out dump cala calb 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd
+ dac8_array
.control
set num_threads=1
save i(vout)
dc vout 0.7 0.85 0.05
let i = i(vout)
let array_rout_gohm = 255 * 0.1 / (i[0] - i[2]) / 1e9
let array_headroom_ppm = abs(i[3] - i[2]) / i[2] * 1e6
let array_fs_ua = i[2] * 1e6
echo array_rout_gohm = "$&array_rout_gohm"
echo array_headroom_ppm = "$&array_headroom_ppm"
echo array_fs_ua = "$&array_fs_ua"
* knee search up to VDD: at ff, 1.98 V, -40 C the knee lies beyond 1.6 V
let vtop = @vvdd[dc]
dc vout 0.8 $&vtop 0.02
let i = i(vout)
let lost = 1 - i / i[0]
meas dc vknee when lost=1e-3 cross=1
let array_knee_mv = (vknee - 0.8) * 1000
echo array_knee_mv = "$&array_knee_mv"
ac lin 1 1meg 1meg
let array_cout_ff = abs(imag(i(vout))) / (2 * 3.14159265 * 1e6) * 1e15
echo array_cout_ff = "$&array_cout_ff"
.endc
.end
