* array_dc: output resistance and headroom of the unit array (architecture 2)
* Reference and op-amp bias the array; every unit but the spare goes to OUT, which a source
* holds and sweeps. Per LSB cell: R_out = 255 dV/dI over 0.7 to 0.8 V (the plan: >= 6 GOhm).
* Headroom: the change of the full-scale current from V_OUT = 0.80 to 0.85 V in ppm, which
* stays at the output-resistance level only while every device keeps its margin.
vvdd vdd 0 {vdd}
xbgr vdd 0 vbp vbc tapp tapn dac8_bgr
xop vdd 0 tapp tapn vbp dac8_opamp
xld 0 rl dump cala calb dac8_loads
vout out 0 0.8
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
print array_rout_gohm
print array_headroom_ppm
print array_fs_ua
.endc
.end
