* wake: dac8 from power-down back to the code 0xA5 held before it
* The code's lines (natural order: MSB units 0..9 and binary units 4 and 1 on OUT) go to all-DUMP
* with PD's rise, as the logic drives them, and back 81 clock periods after PD falls (the apply
* edge); READY is 400 ns later. The cells on CLK, PD and the lines sit on a supply of their own.
.include spice/dac8_core.spice
.param tpd=1.026u twake=4.026u tapply=12.126u tend=15.626u
vvdd vdd 0 {vdd}
vlog vlog 0 {vdd}
vclk ckin 0 pulse(0 {vdd} 25n 0.5n 0.5n 49.5n 100n)
xck ckin 0 0 vlog vlog clk sky130_fd_sc_hd__clkbuf_2
ven enin 0 0
xen enin 0 0 vlog vlog en sky130_fd_sc_hd__buf_2
vpd ipd 0 pwl(0 0 {tpd} 0 {tpd+0.2n} {vdd} {twake} {vdd} {twake+0.2n} 0)
xbpd ipd 0 0 vlog vlog pd sky130_fd_sc_hd__buf_2
* lines of the code: high, all-DUMP from PD's rise to the apply edge
vr0 ir0 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr0 ir0 0 0 vlog vlog r0 sky130_fd_sc_hd__buf_2
vr1 ir1 0 0
xbr1 ir1 0 0 vlog vlog r1 sky130_fd_sc_hd__buf_2
vr2 ir2 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr2 ir2 0 0 vlog vlog r2 sky130_fd_sc_hd__buf_2
vr3 ir3 0 0
xbr3 ir3 0 0 vlog vlog r3 sky130_fd_sc_hd__buf_2
vr4 ir4 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr4 ir4 0 0 vlog vlog r4 sky130_fd_sc_hd__buf_2
vr5 ir5 0 0
xbr5 ir5 0 0 vlog vlog r5 sky130_fd_sc_hd__buf_2
vr6 ir6 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr6 ir6 0 0 vlog vlog r6 sky130_fd_sc_hd__buf_2
vr7 ir7 0 0
xbr7 ir7 0 0 vlog vlog r7 sky130_fd_sc_hd__buf_2
vr8 ir8 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr8 ir8 0 0 vlog vlog r8 sky130_fd_sc_hd__buf_2
vr9 ir9 0 0
xbr9 ir9 0 0 vlog vlog r9 sky130_fd_sc_hd__buf_2
vr10 ir10 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr10 ir10 0 0 vlog vlog r10 sky130_fd_sc_hd__buf_2
vr11 ir11 0 0
xbr11 ir11 0 0 vlog vlog r11 sky130_fd_sc_hd__buf_2
vr12 ir12 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr12 ir12 0 0 vlog vlog r12 sky130_fd_sc_hd__buf_2
vr13 ir13 0 0
xbr13 ir13 0 0 vlog vlog r13 sky130_fd_sc_hd__buf_2
vr14 ir14 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr14 ir14 0 0 vlog vlog r14 sky130_fd_sc_hd__buf_2
vr15 ir15 0 0
xbr15 ir15 0 0 vlog vlog r15 sky130_fd_sc_hd__buf_2
vr16 ir16 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr16 ir16 0 0 vlog vlog r16 sky130_fd_sc_hd__buf_2
vr17 ir17 0 0
xbr17 ir17 0 0 vlog vlog r17 sky130_fd_sc_hd__buf_2
vr18 ir18 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr18 ir18 0 0 vlog vlog r18 sky130_fd_sc_hd__buf_2
vr19 ir19 0 0
xbr19 ir19 0 0 vlog vlog r19 sky130_fd_sc_hd__buf_2
vr20 ir20 0 0
xbr20 ir20 0 0 vlog vlog r20 sky130_fd_sc_hd__buf_2
vr21 ir21 0 0
xbr21 ir21 0 0 vlog vlog r21 sky130_fd_sc_hd__buf_2
vr22 ir22 0 0
xbr22 ir22 0 0 vlog vlog r22 sky130_fd_sc_hd__buf_2
vr23 ir23 0 0
xbr23 ir23 0 0 vlog vlog r23 sky130_fd_sc_hd__buf_2
vr24 ir24 0 0
xbr24 ir24 0 0 vlog vlog r24 sky130_fd_sc_hd__buf_2
vr25 ir25 0 0
xbr25 ir25 0 0 vlog vlog r25 sky130_fd_sc_hd__buf_2
vr26 ir26 0 0
xbr26 ir26 0 0 vlog vlog r26 sky130_fd_sc_hd__buf_2
vr27 ir27 0 0
xbr27 ir27 0 0 vlog vlog r27 sky130_fd_sc_hd__buf_2
vr28 ir28 0 0
xbr28 ir28 0 0 vlog vlog r28 sky130_fd_sc_hd__buf_2
vr29 ir29 0 0
xbr29 ir29 0 0 vlog vlog r29 sky130_fd_sc_hd__buf_2
vr30 ir30 0 0
xbr30 ir30 0 0 vlog vlog r30 sky130_fd_sc_hd__buf_2
vr31 ir31 0 0
xbr31 ir31 0 0 vlog vlog r31 sky130_fd_sc_hd__buf_2
vr32 ir32 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr32 ir32 0 0 vlog vlog r32 sky130_fd_sc_hd__buf_2
vr33 ir33 0 0
xbr33 ir33 0 0 vlog vlog r33 sky130_fd_sc_hd__buf_2
vr34 ir34 0 0
xbr34 ir34 0 0 vlog vlog r34 sky130_fd_sc_hd__buf_2
vr35 ir35 0 0
xbr35 ir35 0 0 vlog vlog r35 sky130_fd_sc_hd__buf_2
vr36 ir36 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0 {tapply} 0 {tapply+0.2n} {vdd})
xbr36 ir36 0 0 vlog vlog r36 sky130_fd_sc_hd__buf_2
vr37 ir37 0 0
xbr37 ir37 0 0 vlog vlog r37 sky130_fd_sc_hd__buf_2
vr38 ir38 0 0
xbr38 ir38 0 0 vlog vlog r38 sky130_fd_sc_hd__buf_2
vr39 ir39 0 0
xbr39 ir39 0 0 vlog vlog r39 sky130_fd_sc_hd__buf_2
vs0 is0 0 0
xbs0 is0 0 0 vlog vlog s0 sky130_fd_sc_hd__buf_2
vs1 is1 0 0
xbs1 is1 0 0 vlog vlog s1 sky130_fd_sc_hd__buf_2
vs2 is2 0 0
xbs2 is2 0 0 vlog vlog s2 sky130_fd_sc_hd__buf_2
vs3 is3 0 0
xbs3 is3 0 0 vlog vlog s3 sky130_fd_sc_hd__buf_2
vs4 is4 0 0
xbs4 is4 0 0 vlog vlog s4 sky130_fd_sc_hd__buf_2
xdac vdd 0 out clk en cmp_out
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9
+ r10 r11 r12 r13 r14 r15 r16 r17 r18 r19
+ r20 r21 r22 r23 r24 r25 r26 r27 r28 r29
+ r30 r31 r32 r33 r34 r35 r36 r37 r38 r39
+ s0 s1 s2 s3 s4 pd 0
+ dac8_core
cload out 0 2p
.option klu
.control
set num_threads=1
save v(out) v(xdac.vbp) v(xdac.dump) i(vvdd)
tran 2n 15.626u
let tpd = 1.026e-6
let twake = 4.026e-6
let tapply = 12.126e-6
let tready = tapply + 400e-9
let tend = 15.626e-6
let vout = v(out)
let vbp = v(xdac.vbp)
let idd = -i(vvdd)
let sum = v(out) + v(xdac.dump)
* 0xA5's level before PD and at the end; 1 LSB = the final level / 165. The running level
* starts from .op, which at tt sat about 5 LSB from the final one and had not settled by PD's rise.
meas tran out_run avg v(out) from=0.5u to=1.0u
meas tran sum_run avg sum from=0.5u to=1.0u
meas tran vbp_run avg v(xdac.vbp) from=0.5u to=1.0u
meas tran out_final avg v(out) from=15.426u to=15.626u
meas tran sum_final avg sum from=15.426u to=15.626u
meas tran vbp_final avg v(xdac.vbp) from=15.426u to=15.626u
meas tran out_ready find v(out) at=12.526u
let lsb = out_final/165
let x = lsb*1e3
echo lsb_mv = "$&x"
let x = (out_ready - out_final)/lsb
echo ready_err_lsb = "$&x"
let x = (out_ready - out_run)/lsb
echo ready_err_run_lsb = "$&x"
let x = (out_final - out_run)/lsb
echo final_vs_run_lsb = "$&x"
let x = (vbp_final - vbp_run)*1e3
echo vbp_final_vs_run_mv = "$&x"
* VBP within 0.1 % of its final value: the last instant outside, from PD's fall
let after = time gt twake
let bad = after*(abs(vbp - vbp_final) gt 1e-3*vbp_final)
let x = (vecmax(bad*time) - twake)*1e6
echo vbp_settle_us = "$&x"
* the cells' total current (OUT + DUMP, R_D = R_L) within 0.5 and 0.25 LSB of its final value
* before the apply edge, from PD's fall: the earliest apply edge that the wake allows
let before = after*(time lt tapply)
let bad = before*(abs(sum - sum_final) gt 0.5*lsb)
let x = (vecmax(bad*time) - twake)*1e6
echo total_settle_us = "$&x"
let bad = before*(abs(sum - sum_final) gt 0.25*lsb)
let x = (vecmax(bad*time) - twake)*1e6
echo total_settle_quarter_us = "$&x"
* OUT within 0.5 LSB of its final value, from the apply edge
let late = time gt tapply
let bad = late*(abs(vout - out_final) gt 0.5*lsb)
let x = (vecmax(bad*time) - tapply)*1e9
echo out_settle_ns = "$&x"
meas tran idd_run avg idd from=0.5u to=1.0u
meas tran idd_wake_peak max idd from=4.026u to=15.626u
meas tran idd_entry_peak max idd from=1.026u to=4.026u
meas tran dump_wake_peak max v(xdac.dump) from=4.026u to=12.126u
let x = idd_run*1e6
echo idd_run_ua = "$&x"
let x = idd_wake_peak*1e6
echo idd_wake_peak_ua = "$&x"
let x = idd_entry_peak*1e6
echo idd_entry_peak_ua = "$&x"
let x = dump_wake_peak
echo dump_wake_peak_v = "$&x"
let x = dump_wake_peak/lsb
echo dump_wake_peak_lsb = "$&x"
* the supply's charge over the wake above the running current, from PD's fall to the apply edge
meas tran q_wake integ idd from=4.026u to=12.126u
let x = (q_wake - idd_run*6.5e-6)*1e12
echo q_wake_extra_pc = "$&x"
wrdata wake.txt v(out) v(xdac.vbp) v(xdac.dump) idd
.endc
.end
