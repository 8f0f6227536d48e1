* ref_tc: temperature drift of the dac8 reference, to pick R1/R0 (architecture 1a, Budgets: drift)
* A copy of one reference branch (32 unit cells) drives RLP, four R1 units (res_high_po w=1.41,
* the material of R_L): V(RLP) = I_ref*R, proportional to V_EB + n*V_T as the DAC's full scale
* is. .dc of temperature from -40 to 85 C; box-method drift of V(RLP) and of I_ref.
.option method=gear
VDD vdd 0 DC {vdd}
XBGR vdd 0 vbp vbc tb ta 0 dac8_bgr
XOP vdd 0 tb ta vbp 0 dac8_opamp
CVBP vbp vdd 3.5p
XP1 ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 pd vbc ps vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
VP pd rl 0
XRL1 rl rl1 0 sky130_fd_pr__res_high_po w=1.41 l=85.55
XRL2 rl1 rl2 0 sky130_fd_pr__res_high_po w=1.41 l=85.55
XRL3 rl2 rl3 0 sky130_fd_pr__res_high_po w=1.41 l=85.55
XRL4 rl3 0 0 sky130_fd_pr__res_high_po w=1.41 l=85.55
.control
set num_threads=1
dc temp -40 85 5
let vfs = v(rl)
let vm = mean(vfs)
let x = (vecmax(vfs)-vecmin(vfs))/vm/125*1e6
echo fs_drift_ppm = "$&x"
let ir = i(vp)
let x = (vecmax(ir)-vecmin(ir))/mean(ir)/125*1e6
echo iref_drift_ppm = "$&x"
let x = vecmin(ir)*1e6
echo iref_min_ua = "$&x"
let x = vecmax(ir)*1e6
echo iref_max_ua = "$&x"
* the temperature of the extremum of V(RLP) tells the sign of the residual first-order term
let n = length(vfs)
let x = vfs[0]
echo vrl_m40 = "$&x"
let x = vfs[13]
echo vrl_25 = "$&x"
let x = vfs[n-1]
echo vrl_85 = "$&x"
.endc
.end
