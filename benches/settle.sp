* settle: a full-scale step of dac8, up and down, into 2 pF
* The route lines of every MSB and binary unit move together 1 ns after a rising clock edge,
* as the logic's registers drive them; the latch row passes them while the clock is high.
* The post script (benches/settle.py) finds the last exit from +-0.5 LSB of each final value.
.include spice/dac8_core.spice
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 25n 0.5n 0.5n 49.5n 100n)
ven en 0 0
* side bits of units 0..18 step 0 -> 1 at 1.026 us (code 0 -> 255) and back at 2.026 us
vr0 r0 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr1 r1 0 0
vr2 r2 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr3 r3 0 0
vr4 r4 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr5 r5 0 0
vr6 r6 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr7 r7 0 0
vr8 r8 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr9 r9 0 0
vr10 r10 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr11 r11 0 0
vr12 r12 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr13 r13 0 0
vr14 r14 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr15 r15 0 0
vr16 r16 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr17 r17 0 0
vr18 r18 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr19 r19 0 0
vr20 r20 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr21 r21 0 0
vr22 r22 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr23 r23 0 0
vr24 r24 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr25 r25 0 0
vr26 r26 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr27 r27 0 0
vr28 r28 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr29 r29 0 0
vr30 r30 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr31 r31 0 0
vr32 r32 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr33 r33 0 0
vr34 r34 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr35 r35 0 0
vr36 r36 0 pwl(0 0 1.026u 0 1.0262u {vdd} 2.026u {vdd} 2.0262u 0)
vr37 r37 0 0
vr38 r38 0 0
vr39 r39 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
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
save v(out)
tran 1n 3.02u
wrdata settle.txt v(out)
.endc
.end
