* dac8_drv: latch row and switch drivers of the unit array and the sub-DAC
* (architecture block 3, review R3)
*
* Every input bit goes through a transistor latch, transparent while CLK is high and
* holding while CLK is low: the logic changes ROUTE and SUB a few ns after a rising edge,
* the switches follow at once, and nothing moves while CLK is low (the comparator decides
* at the falling edge, the logic reads it at the next rising edge).
*
* Outputs are active-low PMOS switch gates: VSS = switch on, VDD = off.
*   Unit u (0..19): cal = R(2u+1), side = R(2u).
*     cal=0: side=1 -> SWOu low (OUT), side=0 -> SWDu low (DUMP)
*     cal=1: side=0 -> SWAu low (CALA), side=1 -> SWBu low (CALB)
*   Unit 19 (spare) has no SWO: cal=0 -> SWD19 low whatever the side.
*   Sub-DAC cell c (0..3, 1/8 1/4 1/2 1 LSB): m = S(c), sign = S4 (1 = CALB).
*     m=1: sign=1 -> SSBc low, sign=0 -> SSAc low; m=0: SSDc low.
* Exactly one line of a unit or cell is low in steady state.
* MUTE high (asynchronous) moves every unit decoded to OUT onto DUMP after the latches;
* CALA, CALB and DUMP routes and the sub-DAC are untouched, and the latches keep running.
* PD high holds every latch transparent (CK high) so that the switches follow the logic's
* cleared lines with CLK stopped, and a running CLK moves no node inside the row.
*
* Make-before-break: each line is a NAND (or inverter, or for DUMP an OAI) of latched
* true/complement bits, skewed: strong NMOS pull-down (the switch that turns on falls in
* about 0.1 ns), weak long PMOS pull-up (the switch that turns off rises in about 0.5 to
* 1 ns), so the new switch is on before the old one is off even when the complement bit
* lags the true one by an inverter. A two-bit route change (OUT <-> CALA, DUMP <-> CALB) passes through a
* third line for up to 0.5 ns (true and complement bits reach the decoder an inverter
* apart); the unit is never all off. No static current anywhere: all gates are complementary CMOS; every
* pfet_01v8 has L >= 0.2 (at L = 0.15 one leaks 52 nA/um at ff_hot, at 0.2 0.13 nA/um).
*
* Device lines: x<name> d g s b <model> w l ad as pd ps; diffusion 0.29 um beside each gate.

* dac8_drv_lat: static latch, 8 transistors
* D -> Q through a transmission gate while CK is high (CKB low); QB = not Q; a clocked
* inverter feeds QB back to Q only while CK is low, so the input never fights a keeper
* (a plain keeper of minimum width won against the logic at ss_cold: notes/drv-keeper.md).
.subckt dac8_drv_lat VDD VSS D CK CKB Q QB
* transmission gate, minimum size (the clock lines carry 45 of them: their charge is most
* of the row's 10 MHz supply current): Q carries 2 NAND inputs and two inverters (6 fF)
xmtn Q CK D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp Q CKB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* forward inverter, minimum: QB carries 2 NAND inputs (about 4 fF)
xmin QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked keeper, minimum: holds Q for the 50 ns low phase, open while CK is high
xmkp1 KP QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2 Q CK KP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn2 Q CKB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn1 KN QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_drv_lat

* dac8_drv_nand: skewed NAND2 line driver, 4 transistors
* Y falls (switch on) through two 0.84 um NMOS in series: about 0.1 ns into 5 fF.
* Y rises (switch off) through one 0.42/0.8 PMOS (both, when both inputs fall), so the old
* line crosses VDD/2 after the new one: the make-before-break margin. L = 0.8 for a unit
* line (its switch gates and 1.5 fF of wire); L = 1 made the rise so slow at ss_cold that
* one- and two-input rises spread by 1 ns (notes/drv-skew-wire-load.md); L = 0.6 left
* 0.11 ns of margin at ff_hot.
.subckt dac8_drv_nand VDD VSS A B Y
xmn1 Y A YN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 YN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_drv_nand

* dac8_drv_nand_sub: the same for a sub-DAC line, which carries 5 fF of wire to the sub-DAC
* beside the grid; pull-up L = 0.52 keeps its rise with the unit lines'
.subckt dac8_drv_nand_sub VDD VSS A B Y
xmn1 Y A YN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 YN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_drv_nand_sub

* dac8_drv_inv: skewed inverter line driver (DUMP lines of the spare and sub-DAC)
* Same pull-down strength as the NAND's two-high stack, same weak pull-up.
.subckt dac8_drv_inv VDD VSS A Y
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_drv_inv

* dac8_drv_inv_sub: the sub-DAC's DUMP lines, pull-up as dac8_drv_nand_sub
.subckt dac8_drv_inv_sub VDD VSS A Y
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_drv_inv_sub

* dac8_drv_nand3: the OUT line, a NAND2 line driver with the mute complement MB as a third
* input at the foot of the stack. MB is high except in mute, so the node above it sits at
* VSS and a route change sees the NAND2's timing. Stack of three at 1.26 um falls as the
* NAND2's two at 0.84; the MB pull-up is as weak as the others, so OUT opens late on mute.
.subckt dac8_drv_nand3 VDD VSS A B MB Y
xmn1 Y A YN1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn2 YN1 B YN2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn3 YN2 MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 Y MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_drv_nand3

* dac8_drv_oai: the DUMP line, low when A and (B or M): the unit's own DUMP route, or its
* OUT route in mute. The B and M pull-ups in series at L = 0.35 each rise as one 0.42/0.8
* device does (at 0.4 each a side change rose late enough at ss_cold to take most of the
* skew margin); M's sits at VDD, on outside mute.
.subckt dac8_drv_oai VDD VSS A B M Y
xmn1 Y A YN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 YN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3 YN M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 Y B YP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 YP M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac8_drv_oai

* dac8_drv_unit: decoder of one MSB/binary unit, 4 line drivers
* C, CB = latched cal and its complement; S, SB = latched side and its complement;
* MQ, MB = the row's mute line and its complement.
.subckt dac8_drv_unit VDD VSS C CB S SB MQ MB SWO SWD SWA SWB
xo VDD VSS CB S MB SWO dac8_drv_nand3
xd VDD VSS CB SB MQ SWD dac8_drv_oai
xa VDD VSS C SB SWA dac8_drv_nand
xb VDD VSS C S SWB dac8_drv_nand
.ends dac8_drv_unit

* dac8_drv_sub: decoder of one sub-DAC cell, 3 line drivers
* M, MB = latched magnitude bit; G, GB = latched sign (1 = CALB) and its complement.
.subckt dac8_drv_sub VDD VSS M MB G GB SSA SSB SSD
xa VDD VSS M GB SSA dac8_drv_nand_sub
xb VDD VSS M G SSB dac8_drv_nand_sub
xd VDD VSS MB SSD dac8_drv_inv_sub
.ends dac8_drv_sub

.subckt dac8_drv VDD VSS CLK PD MUTE R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23
+ R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 S0 S1 S2 S3 S4 SWO0 SWO1 SWO2 SWO3
+ SWO4 SWO5 SWO6 SWO7 SWO8 SWO9 SWO10 SWO11 SWO12 SWO13 SWO14 SWO15 SWO16 SWO17 SWO18 SWD0 SWD1 SWD2
+ SWD3 SWD4 SWD5 SWD6 SWD7 SWD8 SWD9 SWD10 SWD11 SWD12 SWD13 SWD14 SWD15 SWD16 SWD17 SWD18 SWD19
+ SWA0 SWA1 SWA2 SWA3 SWA4 SWA5 SWA6 SWA7 SWA8 SWA9 SWA10 SWA11 SWA12 SWA13 SWA14 SWA15 SWA16 SWA17
+ SWA18 SWA19 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 SWB8 SWB9 SWB10 SWB11 SWB12 SWB13 SWB14 SWB15
+ SWB16 SWB17 SWB18 SWB19 SSA0 SSB0 SSD0 SSA1 SSB1 SSD1 SSA2 SSB2 SSD2 SSA3 SSB3 SSD3
* Clock: CLK (system clock, one small gate on it) -> CKB1 -> CK (3x) -> CKB (3x). Each of
* CK and CKB carries 45 transmission-gate and 45 keeper gates and 7.5 fF of wire. 3x, not
* 4x: with the wire the 4x drivers took the row's clock current to 1.985 uA of its 2 uA at
* tt; 3x draws 1.88 uA with the same switch timing (notes/drv-clock-wire-load.md).
* first stage NOR of CLK and PD: in power-down CK stays high (latches transparent) and CLK
* moves only this stage's inputs. PD's PMOS sits at VDD, so outside power-down CLK sees
* an inverter; both PMOS at twice the inverter's width for the same rise, PD's NMOS
* minimum (it only holds CKB1 low).
xc1n CKB1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1np CKB1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p CKB1 CLK CP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xc1pp CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xc2n CK CKB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc2p CK CKB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xc3n CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc3p CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* Mute: MUTE -> MB (one stage) and MUTE -> MI -> MQ (two), each along the row to 19 units.
* MB leads MQ by the small inverter, so on release OUT closes before DUMP opens; on mute
* the OUT line's weak pull-up leaves DUMP ahead by its rise time.
* MI minimum: one inverter's gates
xm1n MI MUTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p MI MUTE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MQ and MB at 2x: about 55 and 80 fF with the wire, a few ns against the mute budget
xm2n MQ MI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p MQ MI VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xm3n MB MUTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3p MB MUTE VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* Latches: ROUTE bit k -> RQk, RBk; SUB bit k -> SQk, SBk
xlr0 VDD VSS R0 CK CKB RQ0 RB0 dac8_drv_lat
xlr1 VDD VSS R1 CK CKB RQ1 RB1 dac8_drv_lat
xlr2 VDD VSS R2 CK CKB RQ2 RB2 dac8_drv_lat
xlr3 VDD VSS R3 CK CKB RQ3 RB3 dac8_drv_lat
xlr4 VDD VSS R4 CK CKB RQ4 RB4 dac8_drv_lat
xlr5 VDD VSS R5 CK CKB RQ5 RB5 dac8_drv_lat
xlr6 VDD VSS R6 CK CKB RQ6 RB6 dac8_drv_lat
xlr7 VDD VSS R7 CK CKB RQ7 RB7 dac8_drv_lat
xlr8 VDD VSS R8 CK CKB RQ8 RB8 dac8_drv_lat
xlr9 VDD VSS R9 CK CKB RQ9 RB9 dac8_drv_lat
xlr10 VDD VSS R10 CK CKB RQ10 RB10 dac8_drv_lat
xlr11 VDD VSS R11 CK CKB RQ11 RB11 dac8_drv_lat
xlr12 VDD VSS R12 CK CKB RQ12 RB12 dac8_drv_lat
xlr13 VDD VSS R13 CK CKB RQ13 RB13 dac8_drv_lat
xlr14 VDD VSS R14 CK CKB RQ14 RB14 dac8_drv_lat
xlr15 VDD VSS R15 CK CKB RQ15 RB15 dac8_drv_lat
xlr16 VDD VSS R16 CK CKB RQ16 RB16 dac8_drv_lat
xlr17 VDD VSS R17 CK CKB RQ17 RB17 dac8_drv_lat
xlr18 VDD VSS R18 CK CKB RQ18 RB18 dac8_drv_lat
xlr19 VDD VSS R19 CK CKB RQ19 RB19 dac8_drv_lat
xlr20 VDD VSS R20 CK CKB RQ20 RB20 dac8_drv_lat
xlr21 VDD VSS R21 CK CKB RQ21 RB21 dac8_drv_lat
xlr22 VDD VSS R22 CK CKB RQ22 RB22 dac8_drv_lat
xlr23 VDD VSS R23 CK CKB RQ23 RB23 dac8_drv_lat
xlr24 VDD VSS R24 CK CKB RQ24 RB24 dac8_drv_lat
xlr25 VDD VSS R25 CK CKB RQ25 RB25 dac8_drv_lat
xlr26 VDD VSS R26 CK CKB RQ26 RB26 dac8_drv_lat
xlr27 VDD VSS R27 CK CKB RQ27 RB27 dac8_drv_lat
xlr28 VDD VSS R28 CK CKB RQ28 RB28 dac8_drv_lat
xlr29 VDD VSS R29 CK CKB RQ29 RB29 dac8_drv_lat
xlr30 VDD VSS R30 CK CKB RQ30 RB30 dac8_drv_lat
xlr31 VDD VSS R31 CK CKB RQ31 RB31 dac8_drv_lat
xlr32 VDD VSS R32 CK CKB RQ32 RB32 dac8_drv_lat
xlr33 VDD VSS R33 CK CKB RQ33 RB33 dac8_drv_lat
xlr34 VDD VSS R34 CK CKB RQ34 RB34 dac8_drv_lat
xlr35 VDD VSS R35 CK CKB RQ35 RB35 dac8_drv_lat
xlr36 VDD VSS R36 CK CKB RQ36 RB36 dac8_drv_lat
xlr37 VDD VSS R37 CK CKB RQ37 RB37 dac8_drv_lat
xlr38 VDD VSS R38 CK CKB RQ38 RB38 dac8_drv_lat
xlr39 VDD VSS R39 CK CKB RQ39 RB39 dac8_drv_lat
xls0 VDD VSS S0 CK CKB SQ0 SB0 dac8_drv_lat
xls1 VDD VSS S1 CK CKB SQ1 SB1 dac8_drv_lat
xls2 VDD VSS S2 CK CKB SQ2 SB2 dac8_drv_lat
xls3 VDD VSS S3 CK CKB SQ3 SB3 dac8_drv_lat
xls4 VDD VSS S4 CK CKB SQ4 SB4 dac8_drv_lat
* Units 0..18: cal = R(2u+1), side = R(2u)
xu0 VDD VSS RQ1 RB1 RQ0 RB0 MQ MB SWO0 SWD0 SWA0 SWB0 dac8_drv_unit
xu1 VDD VSS RQ3 RB3 RQ2 RB2 MQ MB SWO1 SWD1 SWA1 SWB1 dac8_drv_unit
xu2 VDD VSS RQ5 RB5 RQ4 RB4 MQ MB SWO2 SWD2 SWA2 SWB2 dac8_drv_unit
xu3 VDD VSS RQ7 RB7 RQ6 RB6 MQ MB SWO3 SWD3 SWA3 SWB3 dac8_drv_unit
xu4 VDD VSS RQ9 RB9 RQ8 RB8 MQ MB SWO4 SWD4 SWA4 SWB4 dac8_drv_unit
xu5 VDD VSS RQ11 RB11 RQ10 RB10 MQ MB SWO5 SWD5 SWA5 SWB5 dac8_drv_unit
xu6 VDD VSS RQ13 RB13 RQ12 RB12 MQ MB SWO6 SWD6 SWA6 SWB6 dac8_drv_unit
xu7 VDD VSS RQ15 RB15 RQ14 RB14 MQ MB SWO7 SWD7 SWA7 SWB7 dac8_drv_unit
xu8 VDD VSS RQ17 RB17 RQ16 RB16 MQ MB SWO8 SWD8 SWA8 SWB8 dac8_drv_unit
xu9 VDD VSS RQ19 RB19 RQ18 RB18 MQ MB SWO9 SWD9 SWA9 SWB9 dac8_drv_unit
xu10 VDD VSS RQ21 RB21 RQ20 RB20 MQ MB SWO10 SWD10 SWA10 SWB10 dac8_drv_unit
xu11 VDD VSS RQ23 RB23 RQ22 RB22 MQ MB SWO11 SWD11 SWA11 SWB11 dac8_drv_unit
xu12 VDD VSS RQ25 RB25 RQ24 RB24 MQ MB SWO12 SWD12 SWA12 SWB12 dac8_drv_unit
xu13 VDD VSS RQ27 RB27 RQ26 RB26 MQ MB SWO13 SWD13 SWA13 SWB13 dac8_drv_unit
xu14 VDD VSS RQ29 RB29 RQ28 RB28 MQ MB SWO14 SWD14 SWA14 SWB14 dac8_drv_unit
xu15 VDD VSS RQ31 RB31 RQ30 RB30 MQ MB SWO15 SWD15 SWA15 SWB15 dac8_drv_unit
xu16 VDD VSS RQ33 RB33 RQ32 RB32 MQ MB SWO16 SWD16 SWA16 SWB16 dac8_drv_unit
xu17 VDD VSS RQ35 RB35 RQ34 RB34 MQ MB SWO17 SWD17 SWA17 SWB17 dac8_drv_unit
xu18 VDD VSS RQ37 RB37 RQ36 RB36 MQ MB SWO18 SWD18 SWA18 SWB18 dac8_drv_unit
* Unit 19, the spare: no SWO; cal=0 -> DUMP whatever the side
xu19d VDD VSS RB39 SWD19 dac8_drv_inv
xu19a VDD VSS RQ39 RB38 SWA19 dac8_drv_nand
xu19b VDD VSS RQ39 RQ38 SWB19 dac8_drv_nand
* Sub-DAC cells 0..3: magnitude bit S(c), sign S4
xs0 VDD VSS SQ0 SB0 SQ4 SB4 SSA0 SSB0 SSD0 dac8_drv_sub
xs1 VDD VSS SQ1 SB1 SQ4 SB4 SSA1 SSB1 SSD1 dac8_drv_sub
xs2 VDD VSS SQ2 SB2 SQ4 SB4 SSA2 SSB2 SSD2 dac8_drv_sub
xs3 VDD VSS SQ3 SB3 SQ4 SB4 SSA3 SSB3 SSD3 dac8_drv_sub

* estimated wire loads, planned floorplan, 0.1 fF/um (met1 to met3 over the substrate);
* plain capacitors, removed once the row is drawn and extracted. The row owns its CLK
* branch, the logic's route and SUB lines up to its inputs, and every switch line up to the
* array's switch row and the sub-DAC.
* CLK from the logic's clock buffer to the row, 100 um
cw_clk CLK VSS 10f
* PD and MUTE from their pins' cells, 100 um each
cw_pd PD VSS 10f
cw_mute MUTE VSS 10f
* CK and CKB along the row, 75 um each
cw_ck CK VSS 7.5f
cw_ckb CKB VSS 7.5f
* MQ and MB along the row, 75 um each
cw_mq MQ VSS 7.5f
cw_mb MB VSS 7.5f
* route and SUB lines from the logic's cells, 100 um each
cw_r0 R0 VSS 10f
cw_r1 R1 VSS 10f
cw_r2 R2 VSS 10f
cw_r3 R3 VSS 10f
cw_r4 R4 VSS 10f
cw_r5 R5 VSS 10f
cw_r6 R6 VSS 10f
cw_r7 R7 VSS 10f
cw_r8 R8 VSS 10f
cw_r9 R9 VSS 10f
cw_r10 R10 VSS 10f
cw_r11 R11 VSS 10f
cw_r12 R12 VSS 10f
cw_r13 R13 VSS 10f
cw_r14 R14 VSS 10f
cw_r15 R15 VSS 10f
cw_r16 R16 VSS 10f
cw_r17 R17 VSS 10f
cw_r18 R18 VSS 10f
cw_r19 R19 VSS 10f
cw_r20 R20 VSS 10f
cw_r21 R21 VSS 10f
cw_r22 R22 VSS 10f
cw_r23 R23 VSS 10f
cw_r24 R24 VSS 10f
cw_r25 R25 VSS 10f
cw_r26 R26 VSS 10f
cw_r27 R27 VSS 10f
cw_r28 R28 VSS 10f
cw_r29 R29 VSS 10f
cw_r30 R30 VSS 10f
cw_r31 R31 VSS 10f
cw_r32 R32 VSS 10f
cw_r33 R33 VSS 10f
cw_r34 R34 VSS 10f
cw_r35 R35 VSS 10f
cw_r36 R36 VSS 10f
cw_r37 R37 VSS 10f
cw_r38 R38 VSS 10f
cw_r39 R39 VSS 10f
cw_s0 S0 VSS 10f
cw_s1 S1 VSS 10f
cw_s2 S2 VSS 10f
cw_s3 S3 VSS 10f
cw_s4 S4 VSS 10f
* switch lines up to the array's switch row just above the row, 15 um each
cw_swo0 SWO0 VSS 1.5f
cw_swo1 SWO1 VSS 1.5f
cw_swo2 SWO2 VSS 1.5f
cw_swo3 SWO3 VSS 1.5f
cw_swo4 SWO4 VSS 1.5f
cw_swo5 SWO5 VSS 1.5f
cw_swo6 SWO6 VSS 1.5f
cw_swo7 SWO7 VSS 1.5f
cw_swo8 SWO8 VSS 1.5f
cw_swo9 SWO9 VSS 1.5f
cw_swo10 SWO10 VSS 1.5f
cw_swo11 SWO11 VSS 1.5f
cw_swo12 SWO12 VSS 1.5f
cw_swo13 SWO13 VSS 1.5f
cw_swo14 SWO14 VSS 1.5f
cw_swo15 SWO15 VSS 1.5f
cw_swo16 SWO16 VSS 1.5f
cw_swo17 SWO17 VSS 1.5f
cw_swo18 SWO18 VSS 1.5f
cw_swd0 SWD0 VSS 1.5f
cw_swd1 SWD1 VSS 1.5f
cw_swd2 SWD2 VSS 1.5f
cw_swd3 SWD3 VSS 1.5f
cw_swd4 SWD4 VSS 1.5f
cw_swd5 SWD5 VSS 1.5f
cw_swd6 SWD6 VSS 1.5f
cw_swd7 SWD7 VSS 1.5f
cw_swd8 SWD8 VSS 1.5f
cw_swd9 SWD9 VSS 1.5f
cw_swd10 SWD10 VSS 1.5f
cw_swd11 SWD11 VSS 1.5f
cw_swd12 SWD12 VSS 1.5f
cw_swd13 SWD13 VSS 1.5f
cw_swd14 SWD14 VSS 1.5f
cw_swd15 SWD15 VSS 1.5f
cw_swd16 SWD16 VSS 1.5f
cw_swd17 SWD17 VSS 1.5f
cw_swd18 SWD18 VSS 1.5f
cw_swd19 SWD19 VSS 1.5f
cw_swa0 SWA0 VSS 1.5f
cw_swa1 SWA1 VSS 1.5f
cw_swa2 SWA2 VSS 1.5f
cw_swa3 SWA3 VSS 1.5f
cw_swa4 SWA4 VSS 1.5f
cw_swa5 SWA5 VSS 1.5f
cw_swa6 SWA6 VSS 1.5f
cw_swa7 SWA7 VSS 1.5f
cw_swa8 SWA8 VSS 1.5f
cw_swa9 SWA9 VSS 1.5f
cw_swa10 SWA10 VSS 1.5f
cw_swa11 SWA11 VSS 1.5f
cw_swa12 SWA12 VSS 1.5f
cw_swa13 SWA13 VSS 1.5f
cw_swa14 SWA14 VSS 1.5f
cw_swa15 SWA15 VSS 1.5f
cw_swa16 SWA16 VSS 1.5f
cw_swa17 SWA17 VSS 1.5f
cw_swa18 SWA18 VSS 1.5f
cw_swa19 SWA19 VSS 1.5f
cw_swb0 SWB0 VSS 1.5f
cw_swb1 SWB1 VSS 1.5f
cw_swb2 SWB2 VSS 1.5f
cw_swb3 SWB3 VSS 1.5f
cw_swb4 SWB4 VSS 1.5f
cw_swb5 SWB5 VSS 1.5f
cw_swb6 SWB6 VSS 1.5f
cw_swb7 SWB7 VSS 1.5f
cw_swb8 SWB8 VSS 1.5f
cw_swb9 SWB9 VSS 1.5f
cw_swb10 SWB10 VSS 1.5f
cw_swb11 SWB11 VSS 1.5f
cw_swb12 SWB12 VSS 1.5f
cw_swb13 SWB13 VSS 1.5f
cw_swb14 SWB14 VSS 1.5f
cw_swb15 SWB15 VSS 1.5f
cw_swb16 SWB16 VSS 1.5f
cw_swb17 SWB17 VSS 1.5f
cw_swb18 SWB18 VSS 1.5f
cw_swb19 SWB19 VSS 1.5f
* sub-DAC switch lines, to its cells beside the grid, 50 um each
cw_ssa0 SSA0 VSS 5f
cw_ssb0 SSB0 VSS 5f
cw_ssd0 SSD0 VSS 5f
cw_ssa1 SSA1 VSS 5f
cw_ssb1 SSB1 VSS 5f
cw_ssd1 SSD1 VSS 5f
cw_ssa2 SSA2 VSS 5f
cw_ssb2 SSB2 VSS 5f
cw_ssd2 SSD2 VSS 5f
cw_ssa3 SSA3 VSS 5f
cw_ssb3 SSB3 VSS 5f
cw_ssd3 SSD3 VSS 5f
.ends dac8_drv
