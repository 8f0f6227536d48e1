* calnode: settling of a CAL node with the comparator attached (review R2)
* Unit 0 on CALA, the binary units and the spare on CALB (configuration 1 of the
* calibration), comparator enabled and clocked at 10 MHz. The sub-DAC steps from 0 to +8
* eighths (1 LSB onto CALB) 1 ns after the rising edge at 2.025 us; the comparator decides
* at the falling edge 50 ns later. Residue = how far CALB - CALA is then from its value ten
* clocks later (same phase), in LSB of the step itself; the budget is 1/32 LSB.
.include spice/dac8_core.spice
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 25n 0.5n 0.5n 49.5n 100n)
ven en 0 {vdd}
vr0 r0 0 0
vr1 r1 0 {vdd}
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 0
vr5 r5 0 0
vr6 r6 0 0
vr7 r7 0 0
vr8 r8 0 0
vr9 r9 0 0
vr10 r10 0 0
vr11 r11 0 0
vr12 r12 0 0
vr13 r13 0 0
vr14 r14 0 0
vr15 r15 0 0
vr16 r16 0 0
vr17 r17 0 0
vr18 r18 0 0
vr19 r19 0 0
vr20 r20 0 0
vr21 r21 0 0
vr22 r22 0 0
vr23 r23 0 0
vr24 r24 0 0
vr25 r25 0 0
vr26 r26 0 0
vr27 r27 0 0
vr28 r28 0 0
vr29 r29 0 0
vr30 r30 0 {vdd}
vr31 r31 0 {vdd}
vr32 r32 0 {vdd}
vr33 r33 0 {vdd}
vr34 r34 0 {vdd}
vr35 r35 0 {vdd}
vr36 r36 0 {vdd}
vr37 r37 0 {vdd}
vr38 r38 0 {vdd}
vr39 r39 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 pwl(0 0 2.026u 0 2.0262u {vdd})
vs4 s4 0 pwl(0 0 2.026u 0 2.0262u {vdd})
xdac vdd 0 out clk en cmp_out
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9
+ r10 r11 r12 r13 r14 r15 r16 r17 r18 r19
+ r20 r21 r22 r23 r24 r25 r26 r27 r28 r29
+ r30 r31 r32 r33 r34 r35 r36 r37 r38 r39
+ s0 s1 s2 s3 s4
+ dac8_core
cload out 0 2p
.option klu
.control
set num_threads=1
save v(xdac.cala) v(xdac.calb) v(cmp_out)
tran 1n 3.1u
let dcal = v(xdac.calb) - v(xdac.cala)
meas tran d0 find dcal at=1.975u
meas tran d1 find dcal at=2.075u
meas tran d10 find dcal at=3.075u
let calnode_residue_lsb = abs(d1 - d10) / abs(d10 - d0)
let calnode_step_mv = (d10 - d0) * 1000
print calnode_residue_lsb
print calnode_step_mv
.endc
.end
