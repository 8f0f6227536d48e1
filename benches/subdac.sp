* subdac: transfer of the measurement sub-DAC over its 17 codes (review R3)
* Reference, op-amp, array, loads and sub-DAC; switch gates driven directly (low = on).
* Every unit of the array goes to DUMP but unit 18 (one LSB cell), which goes to CALB in the
* first operating point to give the LSB on CALB. Then a .dc sweep of the code source over
* -8..+8 eighths; B-sources decode it as dac8_drv does (magnitude bit c: cell c to CALA for
* a negative code, CALB for a positive one; bit clear: DUMP). The post script
* (benches/subdac.py) prints step errors, monotonicity, the cells' headroom and their
* saturation margin.
vvdd vdd 0 {vdd}
xbgr vdd 0 vbp vbc tapp tapn 0 dac8_bgr
xop vdd 0 tapp tapn vbp 0 dac8_opamp
xld 0 out dump cala calb dac8_loads
xarr vdd vbp vbc out dump cala calb vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 gd18 0 vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd gb18 vdd
+ dac8_array
xsub vdd vbp vbc cala calb dump ga0 gb0 gd0 ga1 gb1 gd1 ga2 gb2 gd2 ga3 gb3 gd3 dac8_subdac
* unit 18: CALB while vlsb is 1, DUMP while it is 0
vlsb lsb 0 1
bgb18 gb18 0 v = v(vdd) * (1 - v(lsb))
bgd18 gd18 0 v = v(vdd) * v(lsb)
vcode code 0 0
bon0 on0 0 v = (floor(abs(v(code)) / 1 + 0.01) - 2 * floor(abs(v(code)) / 2 + 0.01 / 2))
bga0 ga0 0 v = v(vdd) * (1 - v(on0) * (v(code) < 0 ? 1 : 0))
bgb0 gb0 0 v = v(vdd) * (1 - v(on0) * (v(code) > 0 ? 1 : 0))
bgd0 gd0 0 v = v(vdd) * v(on0)
bon1 on1 0 v = (floor(abs(v(code)) / 2 + 0.01) - 2 * floor(abs(v(code)) / 4 + 0.01 / 2))
bga1 ga1 0 v = v(vdd) * (1 - v(on1) * (v(code) < 0 ? 1 : 0))
bgb1 gb1 0 v = v(vdd) * (1 - v(on1) * (v(code) > 0 ? 1 : 0))
bgd1 gd1 0 v = v(vdd) * v(on1)
bon2 on2 0 v = (floor(abs(v(code)) / 4 + 0.01) - 2 * floor(abs(v(code)) / 8 + 0.01 / 2))
bga2 ga2 0 v = v(vdd) * (1 - v(on2) * (v(code) < 0 ? 1 : 0))
bgb2 gb2 0 v = v(vdd) * (1 - v(on2) * (v(code) > 0 ? 1 : 0))
bgd2 gd2 0 v = v(vdd) * v(on2)
bon3 on3 0 v = (floor(abs(v(code)) / 8 + 0.01) - 2 * floor(abs(v(code)) / 16 + 0.01 / 2))
bga3 ga3 0 v = v(vdd) * (1 - v(on3) * (v(code) < 0 ? 1 : 0))
bgb3 gb3 0 v = v(vdd) * (1 - v(on3) * (v(code) > 0 ? 1 : 0))
bgd3 gd3 0 v = v(vdd) * v(on3)
.control
set num_threads=1
set appendwrite
save v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3) v(on0) v(on1) v(on2) v(on3)
* saturation: the drain-end source and cascode of every cell (a stack saturates when its
* drain-end device does), their source nodes and V_DSsat
save v(xsub.m1_00_7) v(xsub.m1_10_3) v(xsub.m1_20_1) v(xsub.m1_30_1) v(xsub.m1_31_1) v(xsub.m2_00_7) v(xsub.m2_10_3) v(xsub.m2_20_1) v(xsub.m2_30_1) v(xsub.m2_31_1) @m.xsub.xm1_007.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_103.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_201.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_301.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_311.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_007.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_103.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_201.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_301.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_311.msky130_fd_pr__pfet_01v8[vdsat]
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3) v(xsub.m1_00_7) v(xsub.m1_10_3) v(xsub.m1_20_1) v(xsub.m1_30_1) v(xsub.m1_31_1) v(xsub.m2_00_7) v(xsub.m2_10_3) v(xsub.m2_20_1) v(xsub.m2_30_1) v(xsub.m2_31_1) @m.xsub.xm1_007.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_103.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_201.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_301.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_311.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_007.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_103.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_201.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_301.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_311.msky130_fd_pr__pfet_01v8[vdsat]
alter vlsb dc = 0
dc vcode -8 8 1
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3) v(xsub.m1_00_7) v(xsub.m1_10_3) v(xsub.m1_20_1) v(xsub.m1_30_1) v(xsub.m1_31_1) v(xsub.m2_00_7) v(xsub.m2_10_3) v(xsub.m2_20_1) v(xsub.m2_30_1) v(xsub.m2_31_1) @m.xsub.xm1_007.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_103.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_201.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_301.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm1_311.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_007.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_103.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_201.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_301.msky130_fd_pr__pfet_01v8[vdsat] @m.xsub.xm2_311.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
