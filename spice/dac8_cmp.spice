* dac8_cmp: calibration comparator (architecture block 4)
*
* OUTP = 1 (VDD) means V(INP) > V(INN), with INP = CALA and INN = CALB; OUTP = 0 while EN is
* low. The latch resets while CLK is high and decides on its falling edge; the SR hold keeps
* the decision until the next falling edge.
*
* PMOS throughout, because the CAL nodes sit at 0.12 to 0.35 V (0.02 to 0.45 V with 100 mV
* to spare), below any NMOS threshold. Stage 1 is an lvt pair whose well follows its tail node
* (notes/cmp-input-cap.md), so Cgs and Cgb count half and the input stays within 30 fF.
* Stage 2 is a regular-V_th pair: its gates sit at stage 1's level (0.12 to 0.25 V), and an
* lvt pair there had only 85 mV of V_SD at fs_hot, which took the preamp's gain to 7
* (notes/cmp-stage2-headroom.md).
* Bias: I = (VDD - V_SG(lvt))/R_B and the preamp levels are I*R, so the res corner cancels.
*
* Device lines: x<name> d g s b <model> w l ad as pd ps; diffusion 0.29 um beside each gate.
.subckt dac8_cmp VDD VSS INP INN CLK EN OUTP

* enable and clock gating
* ENB = not EN. CKN = NOR(CLK, ENB) is high only while CLK is low and EN is high (latch
* evaluates); CKI = not CKN resets the latch. With EN low CKN stays low whatever CLK does,
* and the ENB PMOS sits next to VDD so a toggling CLK draws nothing from VDD.
* Logic sizes: nfet 0.42/0.15, pfet 0.84/0.2 (twice for the two-high NOR stack). Every
* pfet_01v8 here has L = 0.2: at L = 0.15 it leaks 52 nA/um at ff_hot, at 0.2 0.13 nA/um.
xmen1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmck1 CKN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmck2 CKN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmck3 CKM ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmck4 CKN CLK CKM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* CKI drives the latch tail switch and four reset switches (about 6 fF): 2x inverter
xmck5 CKI CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmck6 CKI CKN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bias
* MH: header switch of the bias and both tails (regular-V_th pfet, on while EN is high).
* With EN low the lvt tails, even at V_SG = 0, leaked 250 nA at ff_hot through the pairs
* into the loads (notes/cmp-en-low-leakage.md); MH's own leakage is a few nA less.
* W = 8: about 20 mV across it at the 25 uA of ff_hot.
xmh VT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MB: lvt diode, mirror master of both tails; W/L = 4 keeps V_SD,sat of the tails near
* 0.15 V (tail 1 must stay saturated at V(in) = 0.45 V, ss_cold: 0.39 V across it).
* L = 2 for tail matching and output resistance. I_B about 2 uA at tt.
xmb NB NB VT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RB: 1800 squares of 0.35 um res_high_po, about 600 kOhm: I_B = (VDD - V_SG)/RB
xrb NB NR VSS sky130_fd_pr__res_high_po w=0.35 l=630
* MBS: EN switch of the bias branch (off: no current)
xmbs NR EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MBP: with EN low, holds NB at VDD, above VT: both tails are off with V_SG < 0
xmbp NB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamp stage 1
* MT1: tail, 1 x MB, about 2 uA; MW adds 2 x MB through RW, so the pair carries about
* 5.7 uA at tt (2.9 uA a side: weak inversion, gm/I 17/V, Cgs small)
xmt1 S1 NB VT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MW, RW: well bias of the pair, W = V(S1) + I(MW) x RW = S1 + 0.43 (ss_cold) .. 0.80 V
* (ff_hot). The reverse body bias lowers Cgb (1.4 against 1.6 fF/um^2 with the well on
* S1; tt: Cgg 40 fF, 0.53 of it reaches INP) and gives the body effect the headroom needs
* at ff_hot (V_SG 0.28 -> 0.40 V). V_R tracks I_B, smallest at ss_cold, where MW keeps
* about 0.2 V of V_SD up to V(in) = 0.35 V (0.11 V at 0.45 V).
* RW (about 165 kOhm) against the well's own capacitance: tau about 10 ns, inside the
* 45 ns CAL window. RW's current joins the tail at S1.
xmw W NB VT VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrw W S1 VSS sky130_fd_pr__res_high_po w=0.35 l=165
* CWELL: n-well of the pair to substrate, 120 aF/um2 (the kit's magic tech) over about
* 150 um2; the kit has no n-well diode model
cwell W VSS 20f
* M1P/M1N: input pair, lvt for the 0.02..0.45 V input range (pfet_01v8, with half the
* mismatch, needs 1.1 V of V_SG at ss_cold: no room for the tail at 0.45 V). W x L =
* 21.8 um^2: sigma(dVth) = sqrt(2) x 10.9 mV um / 4.66 um = 3.3 mV of the 3.75 mV budget,
* the rest kept near 1 mV by stage 2 and the latch below. Input capacitance 23..27 fF
* over the corners (43..45 fF at 25.6 um^2 with the well at VDD). Bulk W, one well.
xm1p D1N INP S1 W sky130_fd_pr__pfet_01v8_lvt w=34 l=0.64 ad=9.86 as=9.86 pd=68.58 ps=68.58
xm1n D1P INN S1 W sky130_fd_pr__pfet_01v8_lvt w=34 l=0.64 ad=9.86 as=9.86 pd=68.58 ps=68.58
* R1N/R1P: loads, about 65 kOhm (0.19 V at tt, 0.12..0.25 V over the corners and
* crossings): M1 keeps V_SD above V_DSsat at V(in) = 0.02 V, fs_hot (75 kOhm left it 6 mV
* there); stage gain 2.3..3.6. 0.5 um wide so their mismatch (2.06 %um/sqrt(wl), 0.29 %
* each) adds about 0.2 mV
xr1n D1N VSS VSS sky130_fd_pr__res_high_po w=0.5 l=100
xr1p D1P VSS VSS sky130_fd_pr__res_high_po w=0.5 l=100

* preamp stage 2
* MT2: tail, 3 x MB, about 6 uA
xmt2 S2 NB VT VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* M2P/M2N: regular V_th, so S2 sits a full V_SG (0.7 to 0.9 V) above D1 and the pair keeps
* 0.4 V or more of V_SD at every corner. W x L = 24 um^2: sigma(dVth) 1.7 mV, divided by
* the stage-1 gain (2.3..3.6), 0.5..0.75 mV at the input. Its gate load on D1 leaves the
* preamp at 14..20 MHz (tau under 11 ns: settled in the 48 ns before the decision).
xm2p D2P D1N S2 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2n D2N D1P S2 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R2P/R2N: loads, about 140 kOhm (0.43 V at tt; 0.28..0.56 V over the corners, the latch
* input level). In weak inversion the stage gain is about the level over n V_T, so the
* level is kept as high as the latch inputs allow: gain 12.8 or more at the cold
* crossings
xr2p D2P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150
xr2n D2N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150

* StrongARM latch, PMOS input, resets to VSS while CKI is high
* V(INP) > V(INN) -> D2P > D2N -> ML1 (gate D2N) conducts more -> LP rises, LN falls.
* ML0: tail switch
xml0 T CKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The latch's own offset reaches the input divided by the preamp gain (14..18); over 40
* samples at tt its three pairs added 0.9 mV rms at half these areas, so each pair is
* 1.5 to 2x larger (the kit's short nfet_01v8 draws about 40 mV at 0.5/0.15).
* ML1/ML2: latch inputs, lvt for the 0.2..0.5 V levels, 1.5 um^2 each
xml1 A D2N T VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xml2 B D2P T VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ML3/ML4: cross-coupled PMOS, L = 0.2 (|V_th| about 1 V; at L = 0.3 it is 1.2 V, too
* near VDD at ss_cold), W = 3 for 7.6 mV sigma
xml3 LP LN A VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xml4 LN LP B VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ML5/ML6: cross-coupled NMOS, 10 mV sigma
xml5 LP LN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml6 LN LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ML7..ML10: reset switches, minimum size
xml7 LP CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml8 LN CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml9 A CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml10 B CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters of the latch, then a NAND SR hold
* LP and LN each drive one identical inverter, skewed to trip near 1.1 V (weak long NMOS,
* wide PMOS: 2/0.2): LP and LN rise together to about 0.8 V before they split, and an inverter
* that starts to switch then couples the state-dependent load of the hold back into the
* latch (1.4 to 3.3 mV of input-referred hysteresis, notes/cmp-hysteresis.md).
* During reset SPB = RNB = 1 and the hold keeps its state.
xmi1 SPB LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 SPB LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi3 RNB LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4 RNB LN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Q = NAND(SPB, QB); QB = NAND(RNB, Q, EN): EN low forces QB = 1 and so Q = 0 (the latch
* is held in reset then, SPB = 1). NMOS stacks 0.84 (two) / 1.26 (three), PMOS 0.84.
xms1 Q SPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms3 Q SPB QS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms4 QS QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms5 QB RNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms6 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms7 QB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xms8 QB RNB QT VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xms9 QT Q QU VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xms10 QU EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* output buffer: two inverters, the second 2x, for the logic input and wiring
xmo1 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2 QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo3 OUTP QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo4 OUTP QN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94


* estimated wire loads, planned floorplan, 0.1 fF/um (met1 to met3 over the substrate);
* plain capacitors, removed once the comparator is drawn. It sits beyond the sub-DAC and owns
* the last stretch of CALA and CALB, its CLK branch from the latch row's clock entry, and
* CMP_EN and CMP_OUT to the logic.
cw_inp INP VSS 2f
cw_inn INN VSS 2f
cw_clk CLK VSS 10f
cw_en EN VSS 10f
cw_outp OUTP VSS 10f
.ends dac8_cmp
