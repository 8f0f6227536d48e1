* drift: full-scale drift of dac8 by the box method, -40 to 85 C
* V_FS(T) = V_OUT(code 255) - V_OUT(code 0) from two .dc temperature sweeps; the clock is
* held high so that the latch row passes the fixed route lines. Eleven temperatures, 12.5 C
* apart: each .dc temperature point is a fresh operating point (about 20 s here with KLU).
.include spice/dac8_core.spice
vvdd vdd 0 {vdd}
vclk clk 0 {vdd}
ven en 0 0
vr0 r0 0 {vdd}
vr1 r1 0 0
vr2 r2 0 {vdd}
vr3 r3 0 0
vr4 r4 0 {vdd}
vr5 r5 0 0
vr6 r6 0 {vdd}
vr7 r7 0 0
vr8 r8 0 {vdd}
vr9 r9 0 0
vr10 r10 0 {vdd}
vr11 r11 0 0
vr12 r12 0 {vdd}
vr13 r13 0 0
vr14 r14 0 {vdd}
vr15 r15 0 0
vr16 r16 0 {vdd}
vr17 r17 0 0
vr18 r18 0 {vdd}
vr19 r19 0 0
vr20 r20 0 {vdd}
vr21 r21 0 0
vr22 r22 0 {vdd}
vr23 r23 0 0
vr24 r24 0 {vdd}
vr25 r25 0 0
vr26 r26 0 {vdd}
vr27 r27 0 0
vr28 r28 0 {vdd}
vr29 r29 0 0
vr30 r30 0 {vdd}
vr31 r31 0 0
vr32 r32 0 {vdd}
vr33 r33 0 0
vr34 r34 0 {vdd}
vr35 r35 0 0
vr36 r36 0 {vdd}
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
+ s0 s1 s2 s3 s4 0 0
+ dac8_core
.option klu
.control
set num_threads=1
save v(out)
dc temp -40 85 12.5
let v255 = v(out)
alter vr0 dc = 0
alter vr2 dc = 0
alter vr4 dc = 0
alter vr6 dc = 0
alter vr8 dc = 0
alter vr10 dc = 0
alter vr12 dc = 0
alter vr14 dc = 0
alter vr16 dc = 0
alter vr18 dc = 0
alter vr20 dc = 0
alter vr22 dc = 0
alter vr24 dc = 0
alter vr26 dc = 0
alter vr28 dc = 0
alter vr30 dc = 0
alter vr32 dc = 0
alter vr34 dc = 0
alter vr36 dc = 0
dc temp -40 85 12.5
let fs = dc1.v255 - v(out)
let fs_drift_ppm = (vecmax(fs) - vecmin(fs)) / (mean(fs) * 125) * 1e6
let fs_mean_v = mean(fs)
* full scale against temperature, for the datasheet's plot (doc/plots.py)
wrdata drift_fs.txt fs
print fs_drift_ppm
print fs_mean_v
.endc
.end
