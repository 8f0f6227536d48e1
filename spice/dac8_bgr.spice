* dac8_bgr: Banba sub-bandgap core of dac8 (architecture block 1a, review R4).
* After "Contributions to the design of a digital-to-analog converter in CMOS technology",
* section 2.1, eq. 2.4 to 2.6: each mirror branch carries
*   I = V_T*ln(24)/R0 + V_EB/R1 = (V_EB + n*V_T)/R1,  n = (R1/R0)*ln(24),
* and the DAC's 256 LSB cells are further branches of the same mirror (1/32 of a branch each).
* Mismatch (review R13, notes/ref-full-scale-mismatch.md): the loop holds V_A = V_B, so the
* resistor currents are equal and a mirror error eps_A, eps_B of the branches falls wholly on
* the bipolars: V_T*ln(I_Q1/I_Q2) moves by V_T*(eps_A - eps_B)*I/I_Q, and with
* R0*I_Q = V_T*ln(N) the unit current K moves by
*   dK/K = -eps_B - (eps_B - eps_A)/ln(N)      (N = 8: -1.48 eps_B + 0.48 eps_A;
* simulated at ss_cold, 1 mV on one branch's gate moves that branch 1.56 % and K by -1.48x for B,
* +0.55x for A)
* eps_B enters once as the copy error of the branch that sets K, and the A/B difference once
* more through the PTAT term, divided by ln(N). The op-amp's offset enters alike through
* (1 + R1/R0)/alpha. So N = 24 (ln 24 = 3.18 against ln 8 = 2.08): R1/R0 falls from 9.6 to 6.3
* for the same n, and full scale spreads 1.7 % (sigma, 40 seeds at ss_cold, reference alone)
* against 2.5 % with N = 8.
* Ports: VBP, VBC bias the mirror (op-amp output drives VBP); INP, INN are the taps of R2, R1
* that go to the op-amp's INP, INN (INP = B side). V_A rises with I slower than V_B, so the loop
* VBP -> I -> V_B - V_A -> OUT = VBP is negative for this polarity.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt dac8_bgr VDD VSS VBP VBC INP INN PD

* mirror branches A and B: 32 LSB cells each
* M1 = the array's source pfet_01v8 W=1 L=3.25 (L 3 -> 3.25 with the array's, for the cell's sigma:
* notes/mc-cell-sigma-full-scale.md), so I_branch = 32 * I_LSB = 5.58 uA at tt;
* m=32 mult=32: the kit draws mismatch per mult, so each branch mismatches as 32 sources
* (review R13: with m alone a branch drew like ONE source and full scale moved -20..+16 %).
* Single W=1 L=3 devices, not stacks: a 2-series x 2-parallel stack of them (4x the area)
* halves the branches' share, but in the kit's model its current against one W1L3 source moves
* by -260 ppm/K (+2.6 % at -40 C, -0.8 % at 85 C), and full-scale drift went to 260 ppm/K.
* M2 = the array's cascode density, 4 LSB currents a um (W=1 L=1, 8 of them for 32 cells),
* so VBC gives the array's sources the same V_SD as these.
XMA1 SA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 A VBC SA VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 SB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 B VBC SB VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bipolars: Q1 1x at A, Q2 24x behind R0 at B; collector and base at VSS
* N = 24 (8 before): ln(N) divides the A/B mirror error's and the op-amp offset's way into full
* scale (see the top). 5 x 5 common centroid of W3p40L3p40 cells, Q1 in the middle:
*   Q2 Q2 Q2 Q2 Q2
*   Q2 Q2 Q2 Q2 Q2
*   Q2 Q2 Q1 Q2 Q2
*   Q2 Q2 Q2 Q2 Q2
*   Q2 Q2 Q2 Q2 Q2
* Separate instances: the kit draws each cell's I_S and beta on its own.
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2I VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2J VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2K VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2L VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2M VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2N VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2O VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2P VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2Q VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2R VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2S VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2T VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2U VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2V VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2W VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2X VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* resistors: one unit U = res_high_po w=1.41 l=85.55, about 20.0 kOhm at tt
* R1 = R2 = 11 U in series (equal units: equal heads, equal TC, exact ratio); 220 kOhm sets
* I = 5.58 uA at tt. R0 = one longer piece (l=150, 34.9 kOhm): R1/R0 = 6.30, n = 6.30*ln24 = 20.0,
* found by simulation (ref_tc: first-order drift of V_EB + n*V_T zero, ends of -40..85 C equal;
* l = 145 and 152 gave 57 and 25 ppm/K at ss_cold, 150 gives 20; the thesis' n = 23 suits its
* own bipolars, not the kit's pnp_05v5 at 2.4 uA).
* Taps 2 U below A and B: alpha = 9/11 = 0.818, so the op-amp CM is 0.67 V at ss_cold
* (V_EB 0.82 V) and 0.47 V at ff_hot (V_EB 0.58 V); higher alpha starves the op-amp's tail
* at ss_cold (145 mV beyond Vdsat now). w = 1.41 for R1/R2 matching (0.05 % sigma).
* R1 (A to VSS), tap INN
XR101 A R1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR102 R1_1 INN VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR103 INN R1_3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR104 R1_3 R1_4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR105 R1_4 R1_5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR106 R1_5 R1_6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR107 R1_6 R1_7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR108 R1_7 R1_8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR109 R1_8 R1_9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR110 R1_9 R1_10 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR111 R1_10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
* R2 (B to VSS), tap INP
XR201 B R2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR202 R2_1 INP VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR203 INP R2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR204 R2_3 R2_4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR205 R2_4 R2_5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR206 R2_5 R2_6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR207 R2_6 R2_7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR208 R2_7 R2_8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR209 R2_8 R2_9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR210 R2_9 R2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XR211 R2_10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
* R0 (B to Q2's emitters)
XR001 B E2 VSS sky130_fd_pr__res_high_po w=1.41 l=150

* cascode bias VBC = VDD - V_SG(M1) - I_C*R_C = VBP - 0.34 V
* XMCB is 8 unit sources at the unit's density, so its V_SG equals M1's at every corner;
* R_C = 12 U carries I_C = 8 I_LSB = 1.39 uA: 0.34 V (a ratio of R1: constant over corners),
* which M1 gets as V_SD on top of V_SG(M1) - V_SG(M2). The cascodes run at 4 LSB currents a um
* (review R6: a small drain on the unit node), so V_SG(M2) is about 0.1 V above a 1 um a cell
* cascode's; 12 U (6 U before) gives it back. ss_cold: VBP 0.44 V, VBC 0.14 V, M1 92 mV beyond
* Vdsat (78 at ss_hot), the VBC sink XMCN2 75 mV beyond its Vdsat (ref_opamp; 84 mV at M1
* L = 3: the longer M1's V_SG, 11 to 15 mV more, takes VBC down with VBP).
XMCB DB DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB01 DB RB_1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB02 RB_1 RB_2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB03 RB_2 RB_3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB04 RB_3 RB_4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB05 RB_4 RB_5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB06 RB_5 RB_6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB07 RB_6 RB_7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB08 RB_7 RB_8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB09 RB_8 RB_9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB10 RB_9 RB_10 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB11 RB_10 RB_11 VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
XRB12 RB_11 VBC VSS sky130_fd_pr__res_high_po w=1.41 l=85.55
* sink of I_C: an NMOS 1:1 mirror fed by an uncascoded branch of 8 unit sources, uncascoded
* so that it conducts before VBC exists (start-up); W/L = 2 keeps Vdsat near 0.1 V (VBC 0.27 V).
XMCF NFD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3.25 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMCF cut on its drain side, where the switch cannot take V_SG from it and move I_C
XPF NFD PDB NF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN1 NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN2 VBC NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBC decoupling, 4 pF to VDD (pfet gate, inverted: V_SG >= 1.1 V at every corner): OUT moves
* VBC through the cascodes' gate overlap, NS follows and couples to VBP, a current change of
* every cell; a stiff VBC keeps that off OUT (104 -> 86 fF at ss_hot with 2 pF, extracted
* array: notes/array-layout-out-cap.md). 2 pF left 102.5 fF at ff, 1.62 V, 85 C; 4 pF gives
* 97.1 (notes/array-out-cap-ff-hot-lowv.md). With R_C (240 kOhm) its time constant is 1 us.
XCVBC VDD VBC VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up (review R4): acts in DC
* A comparator weighs V_A against V_TH = V_EB of Q3 at a small current (about 0.18 uA against
* 2.4 uA in Q1 at tt): V_TH tracks V_EB and sits 2 to 4 V_T below V_A of the right state, and
* above V_A of any state that an op-amp offset of 3 sigma could hold (those lie more than
* 120 mV below, where f = V_B - V_A dips to about -30 mV; ref_start: without XSJ the
* +3 sigma .op falls to zero current; figures with Q2 = 8 cells. With 24, ref_start at
* +-4.4 mV, 3 sigma of the op-amp's offset as drawn in the loop, lands on the right state at
* ss_cold and ff_hot). While V_A < V_TH, XSJ injects
* current into A; the op-amp sees V_A above V_B and pulls VBP down until the mirror alone
* holds V_A above V_TH. Then X = 0, Y = VDD and XSJ is off (V_SG = 0).
* Always-on sources: three long pfets in series, gates on PD (VSS while running): about 0.18 uA
* each at tt (0.06 at ss_cold, 0.28 at ff_hot).
XSU1A SU1_1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU1B SU1_2 PD SU1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU1C CT PD SU1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2A SU2_1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2B SU2_2 PD SU2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2C VTH PD SU2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ3 VSS VSS VTH sky130_fd_pr__pnp_05v5_W3p40L3p40
* comparator: lvt pair (CM up to 0.83 V at ss_cold), n-well at CT; NMOS mirror, diode on the
* V_TH side, so X is high while V_A < V_TH and pulled to VSS once V_A > V_TH.
* Offset sigma: pair 10.9/sqrt(8) = 3.9 mV, load 3.36/sqrt(4) = 1.7 mV: 3 sigma = 13 mV against
* the 39 mV (ff, -40 C) to 100 mV (ss, 85 C) by which V_TH sits below V_A in the right state.
XSC1 X A CT CT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC2 XD VTH CT CT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC3 XD XD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC4 X XD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter: lvt nfet, wide, so X at about 0.3 V (V_A = 0, ff_hot) still beats the pull-up
XSI Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSU3A SU3_1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3B SU3_2 PD SU3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3C Y PD SU3_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* while X is high, XSV also pulls VBC down, so the cascodes conduct before the VBC sink
* (fed from VBP) exists; off (V_GS about 0) in the right state
XSV VBC X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injector: a few uA at V_SG = VDD; off (V_SG = 0) in the right state
XSJ A Y SJ VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector's source cut in power-down; wide against XSJ, so injection is not limited
XPJ SJ PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* PD complement: minimum inverter, L = 0.5 for low leakage (it drives three gates)
XPIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up forced off: X low (so XSI and XSV are off), Y high (XSJ off); weak, nothing fights them
XPX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPY Y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VBC sink off (NF low) and XMCF cut above
XPN NF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Parking: VBC goes to VDD and cuts every mirror branch at its cascode (the reference's A, B,
* the array's units, the sub-DAC's cells), while the op-amp holds VBP and its second-stage gate
* at VSS. The Miller capacitor then sits within about 0.16 V of its working charge, and a rail
* state has no charge that a long power-down could leak away (notes/pd-wake-parking.md).
* W/L = 4: VBC (4 pF) must rise before VBP falls, or the
* mirror conducts at V_SG = VDD for a moment. L = 0.5: at L = 0.15 its off-state leak into
* VBC at ff_hot lifted VBC by 8 mV and took as much from M1's headroom.
XPC VBC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
* Plain C to the substrate at 0.1 fF/um (met1 to met3), from the planned floorplan: the
* reference (about 200 x 100 um, op-amp included) sits 20 um left of the drawn array
* (73.5 x 107.7 um), tops aligned, and the sub-DAC beside the array's lower left corner, where
* CALA and CALB leave the switch row. The array's own VBP line and VBC bus are in its
* extraction; these are the runs outside it.
* VBP: the op-amp's pin to the mirror row's gates (XMA1, XMB1, XMCB, XMCF), 60 um
CWVBP1 VBP VSS 6f
* VBP: out to the array's pin on its top edge, 40 um
CWVBP2 VBP VSS 4f
* VBP: down the array's left edge to the sub-DAC, 110 um
CWVBP3 VBP VSS 11f
* VBC: over the mirror row to XMA2, XMB2, R_C, the sink and the decoupling device, 40 um
CWVBC1 VBC VSS 4f
* VBC: down the array's left edge to the left end of its switch row's VBC bus, 130 um
CWVBC2 VBC VSS 13f
* VBC: on to the sub-DAC, 20 um
CWVBC3 VBC VSS 2f
* taps: the R1 and R2 strips to the op-amp's INP and INN pins, 60 um each
CWINP INP VSS 6f
CWINN INN VSS 6f
* A: branch A to Q1 at the centre of the 5 x 5, R1's top and the start-up comparator, 80 um
CWA A VSS 8f
* B: branch B to R2's top and R0, 60 um
CWB B VSS 6f
* E2: R0 to the 24 emitters of Q2 around Q1, 120 um
CWE2 E2 VSS 12f
* DB: the replica XMCB to R_C's top, 40 um
CWDB DB VSS 4f
.ends dac8_bgr
