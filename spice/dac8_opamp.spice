* dac8_opamp: two-stage Miller op-amp of the dac8 reference (architecture block 1b, review R5).
* It drives VBP, the gates of every mirror device (about 3.5 pF with the array).
* INP/INN sit at the R1/R2 taps (alpha*V_EB, 0.47 to 0.67 V), so the pair is pfet_01v8_lvt
* (a pfet_01v8 pair needs V_EB + |Vtp| + 2 Vdsat > 1.62 V at ss_cold).
* OUT rises with INP - INN. The block biases itself: OUT is VBP, so no current of the op-amp
* may be taken from it (a load mirrored from OUT would be a diode on OUT and kill stage 2).
* Matched parallel copies carry m=N mult=N (the kit draws mismatch per mult: review R13).
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (one finger, source/drain 0.29 um long).
.subckt dac8_opamp VDD VSS INP INN OUT PD

* bias: weak-inversion beta multiplier, I_B = n*V_T*ln(8)/R_S, about 0.5 uA at tt
* XMBS (three long pfets in series, gates on PD) leaks about 0.18 uA into N1 while running,
* so the zero-current state is no solution (DC start-up).
XMBSA MBS_1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBSB MBS_2 PD MBS_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBSC N1 PD MBS_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XMB1 1x, XMB2 8x: W/L = 2 keeps both near weak inversion at 0.5 uA (the PTAT law holds);
* small gates (16 um^2 in all on N1) so that the leak charges N1 within about 1 us.
XMB1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 PB N1 RS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_S = 4 x 35.4 kOhm = 142 kOhm: 70 mV / 142 kOhm = 0.5 uA.
XRS1 RS RS1 VSS sky130_fd_pr__res_high_po w=0.69 l=74
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.69 l=74
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.69 l=74
XRS4 RS3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=74
* PMOS mirror 1:1; PB is the gate of every PMOS source below. W/L = 4 at 0.5 uA per unit puts
* Vdsat near 0.06 V at -40 C, which the tail needs at sf_cold (W/L = 1 left it 99 mV beyond Vdsat).
* L = 1.5 keeps XM6's gm/gds at 640 or more and PB at 90 um^2 of gate: ref_settle 3.4 us at
* ss_cold (W 8 L 2: 4.2 us; W 4 L 1: 2.8 us but 82.0 dB at sf_cold).
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 N1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage 1
* tail 2 x I_B = 1 uA; V_SD 0.19 V at sf_cold (CM 0.67 V), 131 mV beyond Vdsat.
* Its current over Cc sets the slew of VBP at start-up (0.23 V/us with 4.3 pF).
XMT T PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pair: lvt, n-well at VDD. With the well at T the pair's drains sat only 0.22 V below T at
* fs_hot, 85 C (V_SG 0.27 V), and gain fell to 76.7 dB; the body effect adds about 0.11 V of V_SG
* there and 0.01 V at -40 C, where V_SB is small. W/L = 8 takes back at -40 C what the body
* effect costs the tail; W*L = 288 um^2: sigma(Vth) = 10.9/sqrt(288) = 0.64 mV.
XM1 D1 INN T VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 X INP T VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
* load mirror: nfet_01v8 (gm/gds about 250 at L = 4, the lvt only 150 at L = 8);
* W/L = 2 keeps V_GS low, so the pair keeps V_SD 0.34 V at fs_hot 85 C (CM 0.49 V);
* W*L = 32 um^2: sigma(Vth) = 3.36/sqrt(32) = 0.6 mV.
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2
* XM5 = 6 x XM3 and XM6 = 6 x XMP1 (3 uA = 6 x I_tail/2): equal current density, so no
* systematic offset when X sits at V_GS(XM3) (|INP - INN| <= 19 uV in the loop).
* gm5 (about 60 uS) against 3.5 pF plus the core's gates puts the second pole near 2 MHz.
XM5 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Miller compensation
* Cc = 2 x 30x36 um MIM (4.3 pF): loop unity gain 0.4 to 0.8 MHz, phase margin >= 64.9 deg.
* (1.8 pF lost 20 to 30 deg: XM5's gate on X adds to the second pole.) With Q2 = 24 cells in
* dac8_bgr (R0 1.5x larger) the core's loop gain rose 1.4x: 3.6 pF left 60.7 deg at ff_hot,
* -40 C; 4.3 pF gives 68 deg with ref_settle 3.9 us at ss_cold (5.0 pF: 74 deg but 4.2 us,
* the tail's 1 uA slewing Cc).
* Offset, pair at W 32 L 8 (loop, ss_cold, 40 seeds): 1.45 mV sigma, pair 0.84 mV, load 1.1 mV
* (XM3/XM4 near weak inversion: gm3 > gm1). A larger pair or stacked load halves it but costs
* 10 to 35 deg or, with a larger Cc, the 5 us start-up (notes/ref-full-scale-mismatch.md).
* R_Z = 29 kOhm, about 2/gm5: the zero moves to the left half plane near 3 MHz.
XRZ X CZ VSS sky130_fd_pr__res_high_po w=0.69 l=60
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=36 m=2

* power-down
* PD complement: minimum inverter, L = 0.5 for low leakage
XPIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias cell forced off: PB high, N1 low (with the leak cut alone the cell keeps itself running)
XPB PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN N1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Wake kicks: PD's falling edge couples PB down and PDB's rising edge couples N1 up, so the
* bias cell runs at once. Without them PB (90 um^2 of gate, about 0.8 pF) fell from VDD on the
* cell's own 0.5 uA, and VBP first moved 1.4 us after PD fell at ss_cold (notes/pd-wake-parking.md).
* 0.5 pF against PB's 0.8 pF puts PB about 20 mV above its working level; 72 fF lifts N1 to
* about 0.6 V.
XKICKP PB PD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XKICKN PDB N1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Both plates of Cc held at VSS (OUT = VBP and X through R_Z): near the running charge (VBP - X
* about -0.16 V at ss_cold), so the wake does not slew Cc. L = 1 on X: its off-state leak lands in stage 1
* as offset (1 nA is about 70 uV). OUT's pull-down is weak, so on entry VBC (dac8_bgr) is up
* before a mirror branch rises more than about 15 % above its current.
XPX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
* Plain C to the substrate at 0.1 fF/um (met1 to met3), from a planned block of about
* 70 x 45 um (the two MIM plates, the pair's quad, stage 2 beside them). The taps' run from
* the reference's resistors to the INP and INN pins is in dac8_bgr; these are the op-amp's own.
* INP and INN pins to the pair's quad, 30 um each
CWINP INP VSS 3f
CWINN INN VSS 3f
* tail to the quad's sources, 30 um; D1 across the quad to the load mirror, 30 um
CWT T VSS 3f
CWD1 D1 VSS 3f
* X from the quad past XM4 to XM5's six gates and R_Z, 40 um
CWX X VSS 4f
* PB from the bias to the tail and XM6's six fingers, 60 um
CWPB PB VSS 6f
* OUT from XM5 and XM6 to the MIM plates and the pin, 40 um
CWOUT OUT VSS 4f
.ends dac8_opamp
