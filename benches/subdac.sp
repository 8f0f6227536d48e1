* subdac: transfer of the measurement sub-DAC over its 17 codes (review R3)
* Reference, op-amp, array, loads and sub-DAC, switch gates driven directly (low = on):
* each gate is VDD times a 0/1 control source that the sweep alters.
* Every unit of the array goes to DUMP but unit 18 (one LSB cell), which goes to CALB in the
* first operating point to give the LSB on CALB. Then the 17 codes -8..+8 eighths; the post
* script (benches/subdac.py) prints the step errors, monotonicity and the cells' headroom.
vvdd vdd 0 {vdd}
xbgr vdd 0 vbp vbc tapp tapn dac8_bgr
xop vdd 0 tapp tapn vbp dac8_opamp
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
bgb18 gb18 0 v = v(vdd) * v(cb18)
vcb18 cb18 0 0
bgd18 gd18 0 v = v(vdd) * v(cd18)
vcd18 cd18 0 1
bga0 ga0 0 v = v(vdd) * v(ca0)
vca0 ca0 0 1
bgb0 gb0 0 v = v(vdd) * v(cb0)
vcb0 cb0 0 1
bgd0 gd0 0 v = v(vdd) * v(cd0)
vcd0 cd0 0 0
bga1 ga1 0 v = v(vdd) * v(ca1)
vca1 ca1 0 1
bgb1 gb1 0 v = v(vdd) * v(cb1)
vcb1 cb1 0 1
bgd1 gd1 0 v = v(vdd) * v(cd1)
vcd1 cd1 0 0
bga2 ga2 0 v = v(vdd) * v(ca2)
vca2 ca2 0 1
bgb2 gb2 0 v = v(vdd) * v(cb2)
vcb2 cb2 0 1
bgd2 gd2 0 v = v(vdd) * v(cd2)
vcd2 cd2 0 0
bga3 ga3 0 v = v(vdd) * v(ca3)
vca3 ca3 0 1
bgb3 gb3 0 v = v(vdd) * v(cb3)
vcb3 cb3 0 1
bgd3 gd3 0 v = v(vdd) * v(cd3)
vcd3 cd3 0 0
.control
set num_threads=1
set appendwrite
save v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* state 0: one LSB cell on CALB, the sub-DAC all to DUMP
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* the LSB cell back to DUMP
alter vcb18 dc = 1
alter vcd18 dc = 0
* code -8 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 0
alter vcb3 dc = 1
alter vcd3 dc = 1
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code -7 eighths
alter vca0 dc = 0
alter vcb0 dc = 1
alter vcd0 dc = 1
alter vca1 dc = 0
alter vcb1 dc = 1
alter vcd1 dc = 1
alter vca2 dc = 0
alter vcb2 dc = 1
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code -6 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 0
alter vcb1 dc = 1
alter vcd1 dc = 1
alter vca2 dc = 0
alter vcb2 dc = 1
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code -5 eighths
alter vca0 dc = 0
alter vcb0 dc = 1
alter vcd0 dc = 1
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 0
alter vcb2 dc = 1
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code -4 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 0
alter vcb2 dc = 1
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code -3 eighths
alter vca0 dc = 0
alter vcb0 dc = 1
alter vcd0 dc = 1
alter vca1 dc = 0
alter vcb1 dc = 1
alter vcd1 dc = 1
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code -2 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 0
alter vcb1 dc = 1
alter vcd1 dc = 1
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code -1 eighths
alter vca0 dc = 0
alter vcb0 dc = 1
alter vcd0 dc = 1
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +0 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +1 eighths
alter vca0 dc = 1
alter vcb0 dc = 0
alter vcd0 dc = 1
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +2 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 1
alter vcb1 dc = 0
alter vcd1 dc = 1
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +3 eighths
alter vca0 dc = 1
alter vcb0 dc = 0
alter vcd0 dc = 1
alter vca1 dc = 1
alter vcb1 dc = 0
alter vcd1 dc = 1
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +4 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 1
alter vcb2 dc = 0
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +5 eighths
alter vca0 dc = 1
alter vcb0 dc = 0
alter vcd0 dc = 1
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 1
alter vcb2 dc = 0
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +6 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 1
alter vcb1 dc = 0
alter vcd1 dc = 1
alter vca2 dc = 1
alter vcb2 dc = 0
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +7 eighths
alter vca0 dc = 1
alter vcb0 dc = 0
alter vcd0 dc = 1
alter vca1 dc = 1
alter vcb1 dc = 0
alter vcd1 dc = 1
alter vca2 dc = 1
alter vcb2 dc = 0
alter vcd2 dc = 1
alter vca3 dc = 1
alter vcb3 dc = 1
alter vcd3 dc = 0
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
* code +8 eighths
alter vca0 dc = 1
alter vcb0 dc = 1
alter vcd0 dc = 0
alter vca1 dc = 1
alter vcb1 dc = 1
alter vcd1 dc = 0
alter vca2 dc = 1
alter vcb2 dc = 1
alter vcd2 dc = 0
alter vca3 dc = 1
alter vcb3 dc = 0
alter vcd3 dc = 1
op
wrdata subdac.txt v(cala) v(calb) v(dump) v(vdd) v(xsub.n10) v(xsub.ns0) v(xsub.n11) v(xsub.ns1) v(xsub.n12) v(xsub.ns2) v(xsub.n13) v(xsub.ns3)
.endc
.end
