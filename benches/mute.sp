* mute: dac8 at code 255 into 2 pF, MUTE up then down
* The operating point starts with the latches transparent at code 255; CLK then runs at
* 10 MHz with the code held. The post script (benches/mute.py) finds the last exit from
* +-0.5 LSB of 0 V after MUTE rises and of the code's level after it falls.
.include spice/dac8_core.spice
vvdd vdd 0 {vdd}
vclk ckin 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)
ven enin 0 0
* clock, enable, MUTE, route and SUB lines through the kit's cells, as in the settle bench
xck ckin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xen enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
* MUTE at the pin: up at 230 ns (in a high phase), down at 630 ns
vmute mutepin 0 pwl(0 0 230n 0 230.2n {vdd} 630n {vdd} 630.2n 0)
xmute mutepin 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2
* side bits of units 0..18 high (code 255), every other line low
vr0 ir0 0 {vdd}
xbr0 ir0 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
vr1 ir1 0 0
xbr1 ir1 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
vr2 ir2 0 {vdd}
xbr2 ir2 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
vr3 ir3 0 0
xbr3 ir3 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
vr4 ir4 0 {vdd}
xbr4 ir4 0 0 vdd vdd r4 sky130_fd_sc_hd__buf_2
vr5 ir5 0 0
xbr5 ir5 0 0 vdd vdd r5 sky130_fd_sc_hd__buf_2
vr6 ir6 0 {vdd}
xbr6 ir6 0 0 vdd vdd r6 sky130_fd_sc_hd__buf_2
vr7 ir7 0 0
xbr7 ir7 0 0 vdd vdd r7 sky130_fd_sc_hd__buf_2
vr8 ir8 0 {vdd}
xbr8 ir8 0 0 vdd vdd r8 sky130_fd_sc_hd__buf_2
vr9 ir9 0 0
xbr9 ir9 0 0 vdd vdd r9 sky130_fd_sc_hd__buf_2
vr10 ir10 0 {vdd}
xbr10 ir10 0 0 vdd vdd r10 sky130_fd_sc_hd__buf_2
vr11 ir11 0 0
xbr11 ir11 0 0 vdd vdd r11 sky130_fd_sc_hd__buf_2
vr12 ir12 0 {vdd}
xbr12 ir12 0 0 vdd vdd r12 sky130_fd_sc_hd__buf_2
vr13 ir13 0 0
xbr13 ir13 0 0 vdd vdd r13 sky130_fd_sc_hd__buf_2
vr14 ir14 0 {vdd}
xbr14 ir14 0 0 vdd vdd r14 sky130_fd_sc_hd__buf_2
vr15 ir15 0 0
xbr15 ir15 0 0 vdd vdd r15 sky130_fd_sc_hd__buf_2
vr16 ir16 0 {vdd}
xbr16 ir16 0 0 vdd vdd r16 sky130_fd_sc_hd__buf_2
vr17 ir17 0 0
xbr17 ir17 0 0 vdd vdd r17 sky130_fd_sc_hd__buf_2
vr18 ir18 0 {vdd}
xbr18 ir18 0 0 vdd vdd r18 sky130_fd_sc_hd__buf_2
vr19 ir19 0 0
xbr19 ir19 0 0 vdd vdd r19 sky130_fd_sc_hd__buf_2
vr20 ir20 0 {vdd}
xbr20 ir20 0 0 vdd vdd r20 sky130_fd_sc_hd__buf_2
vr21 ir21 0 0
xbr21 ir21 0 0 vdd vdd r21 sky130_fd_sc_hd__buf_2
vr22 ir22 0 {vdd}
xbr22 ir22 0 0 vdd vdd r22 sky130_fd_sc_hd__buf_2
vr23 ir23 0 0
xbr23 ir23 0 0 vdd vdd r23 sky130_fd_sc_hd__buf_2
vr24 ir24 0 {vdd}
xbr24 ir24 0 0 vdd vdd r24 sky130_fd_sc_hd__buf_2
vr25 ir25 0 0
xbr25 ir25 0 0 vdd vdd r25 sky130_fd_sc_hd__buf_2
vr26 ir26 0 {vdd}
xbr26 ir26 0 0 vdd vdd r26 sky130_fd_sc_hd__buf_2
vr27 ir27 0 0
xbr27 ir27 0 0 vdd vdd r27 sky130_fd_sc_hd__buf_2
vr28 ir28 0 {vdd}
xbr28 ir28 0 0 vdd vdd r28 sky130_fd_sc_hd__buf_2
vr29 ir29 0 0
xbr29 ir29 0 0 vdd vdd r29 sky130_fd_sc_hd__buf_2
vr30 ir30 0 {vdd}
xbr30 ir30 0 0 vdd vdd r30 sky130_fd_sc_hd__buf_2
vr31 ir31 0 0
xbr31 ir31 0 0 vdd vdd r31 sky130_fd_sc_hd__buf_2
vr32 ir32 0 {vdd}
xbr32 ir32 0 0 vdd vdd r32 sky130_fd_sc_hd__buf_2
vr33 ir33 0 0
xbr33 ir33 0 0 vdd vdd r33 sky130_fd_sc_hd__buf_2
vr34 ir34 0 {vdd}
xbr34 ir34 0 0 vdd vdd r34 sky130_fd_sc_hd__buf_2
vr35 ir35 0 0
xbr35 ir35 0 0 vdd vdd r35 sky130_fd_sc_hd__buf_2
vr36 ir36 0 {vdd}
xbr36 ir36 0 0 vdd vdd r36 sky130_fd_sc_hd__buf_2
vr37 ir37 0 0
xbr37 ir37 0 0 vdd vdd r37 sky130_fd_sc_hd__buf_2
vr38 ir38 0 0
xbr38 ir38 0 0 vdd vdd r38 sky130_fd_sc_hd__buf_2
vr39 ir39 0 0
xbr39 ir39 0 0 vdd vdd r39 sky130_fd_sc_hd__buf_2
vs0 is0 0 0
xbs0 is0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
vs1 is1 0 0
xbs1 is1 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2
vs2 is2 0 0
xbs2 is2 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_2
vs3 is3 0 0
xbs3 is3 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_2
vs4 is4 0 0
xbs4 is4 0 0 vdd vdd s4 sky130_fd_sc_hd__buf_2
xdac vdd 0 out clk en cmp_out
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9
+ r10 r11 r12 r13 r14 r15 r16 r17 r18 r19
+ r20 r21 r22 r23 r24 r25 r26 r27 r28 r29
+ r30 r31 r32 r33 r34 r35 r36 r37 r38 r39
+ s0 s1 s2 s3 s4 0 mute
+ dac8_core
cload out 0 2p
.option klu
.control
set num_threads=1
set wr_singlescale
save v(out) v(mutepin)
tran 1n 1.03u
wrdata mute.txt v(out) v(mutepin)
.endc
.end
