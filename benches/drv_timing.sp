* drv_timing: dac8_drv latch row and switch drivers, 10 MHz, 5 fF per line
* Units 0, 1, 2 and the spare 19 step through OUT, DUMP, CALA and CALB (one- and two-bit
* route changes), and sub-DAC cells 0 and 3 through DUMP, CALA and CALB with sign changes,
* at the rising edges 100 .. 700 ns. Every route and SUB line comes through the kit's
* buf_2, as from the logic's cells, and changes 1 ns after each rising edge; CLK comes
* through clkbuf_2. The row carries its own estimated wire loads; every one of the 92
* lines carries 5 fF more (the widest switch gate, about 2 fF, with margin).
* During the low phase of cycle 7 (760 to 790 ns) R1 (cal of unit 0) pulses: nothing may
* move. From 800 to 1350 ns MUTE rises and falls at several clock phases with units on OUT,
* DUMP, CALA (unit 3) and CALB, routes changing under it and with it; from 1370 ns PD
* does the same, the logic's lines clearing to DUMP 3 ns after it rises.
* The post script benches/drv_timing.py reads drv.txt and prints:
*   move_ns     latest line crossing of VDD/2 after a rising edge (<= 5)
*   skew_ns     spread, among the units and cells that change route at one edge, of the
*               new line's falling crossing, and of the old line's rising crossing (<= 1)
*   overlap_ns  least time from the new line crossing VDD/2 (falling) to the old line
*               crossing VDD/2 (rising) in a unit or cell (> 0: make before break)
*   alloff_ns   time with every line of a unit or cell above VDD/2, whole run (0)
*   glitches    lines that cross VDD/2 more than once at an edge: a two-bit route change
*               (OUT <-> CALA, DUMP <-> CALB) passes briefly through a third line
*   leak_v      largest move of any watched line while CLK is low (about 0)
*   errors      lines that do not decode the latched bits 45 ns after an edge
*   mute_errors lines off the latch model with MUTE (OUT to DUMP), lines that move at a
*               MUTE edge though their unit is not on OUT, OUT units that do not swap once
*   mute_delay_ns  MUTE at the row's pin to the later line crossing of an OUT unit
*   mute_overlap_ns  least make-before-break margin at a MUTE edge (also in overlap_ns)
*   pd_errors   lines off the latch model (transparent while CLK or PD is high)
* and from the deck: i_static_na, the row's supply current in a quiet stretch (720 to
* 750 ns); i_avg_ua, its mean over the six cycles where units and cells switch (100 to
* 700 ns); i_clock_ua, its mean over cycle 7, where only the clock moves (the row's
* share of the tt power budget, 2 uA at 10 MHz); i_pd_clock_na, its mean over two cycles
* in power-down with CLK running (1400 to 1600 ns).
.param td=1n tr=0.1n
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vck ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

* the clock buffer drives the chip's CLK net (about 30 fF): the row's own branch, and the
* comparator's (its input gate and 10 fF of wire) as a capacitor
xck ckin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
cck clk 0 14f

* route and SUB lines, each from a buf_2 of the logic
vr0 iR0 0 pwl(0 {1*vdd} {100n+td} {1*vdd} {100n+td+tr} {0*vdd} {200n+td} {0*vdd} {200n+td+tr} {1*vdd} {300n+td} {1*vdd} {300n+td+tr} {0*vdd} {400n+td} {0*vdd} {400n+td+tr} {1*vdd} {500n+td} {1*vdd} {500n+td+tr} {0*vdd} {800n+td} {0*vdd} {800n+td+tr} {1*vdd} {1000n+td} {1*vdd} {1000n+td+tr} {0*vdd} {1100n+td} {0*vdd} {1100n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbr0 iR0 0 0 vdd vdd R0 sky130_fd_sc_hd__buf_2
vr1 iR1 0 pwl(0 {0*vdd} {300n+td} {0*vdd} {300n+td+tr} {1*vdd} {600n+td} {1*vdd} {600n+td+tr} {0*vdd} 760n 0 760.1n {vdd} 790n {vdd} 790.1n 0)
xbr1 iR1 0 0 vdd vdd R1 sky130_fd_sc_hd__buf_2
vr2 iR2 0 pwl(0 {0*vdd} {200n+td} {0*vdd} {200n+td+tr} {1*vdd} {300n+td} {1*vdd} {300n+td+tr} {0*vdd} {500n+td} {0*vdd} {500n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd})
xbr2 iR2 0 0 vdd vdd R2 sky130_fd_sc_hd__buf_2
vr3 iR3 0 pwl(0 {0*vdd} {100n+td} {0*vdd} {100n+td+tr} {1*vdd} {400n+td} {1*vdd} {400n+td+tr} {0*vdd} {600n+td} {0*vdd} {600n+td+tr} {1*vdd} {1200n+td} {1*vdd} {1200n+td+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbr3 iR3 0 0 vdd vdd R3 sky130_fd_sc_hd__buf_2
vr4 iR4 0 pwl(0 {1*vdd} {200n+td} {1*vdd} {200n+td+tr} {0*vdd} {300n+td} {0*vdd} {300n+td+tr} {1*vdd} {500n+td} {1*vdd} {500n+td+tr} {0*vdd} {600n+td} {0*vdd} {600n+td+tr} {1*vdd} {1300n+td} {1*vdd} {1300n+td+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbr4 iR4 0 0 vdd vdd R4 sky130_fd_sc_hd__buf_2
vr5 iR5 0 pwl(0 {1*vdd} {100n+td} {1*vdd} {100n+td+tr} {0*vdd} {300n+td} {0*vdd} {300n+td+tr} {1*vdd} {400n+td} {1*vdd} {400n+td+tr} {0*vdd} {500n+td} {0*vdd} {500n+td+tr} {1*vdd} {600n+td} {1*vdd} {600n+td+tr} {0*vdd} {1300n+td} {0*vdd} {1300n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbr5 iR5 0 0 vdd vdd R5 sky130_fd_sc_hd__buf_2
vr6 iR6 0 0
xbr6 iR6 0 0 vdd vdd R6 sky130_fd_sc_hd__buf_2
vr7 iR7 0 pwl(0 {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbr7 iR7 0 0 vdd vdd R7 sky130_fd_sc_hd__buf_2
vr8 iR8 0 pwl(0 {0*vdd} {1000n+td} {0*vdd} {1000n+td+tr} {1*vdd} {1100n+td} {1*vdd} {1100n+td+tr} {0*vdd})
xbr8 iR8 0 0 vdd vdd R8 sky130_fd_sc_hd__buf_2
vr9 iR9 0 0
xbr9 iR9 0 0 vdd vdd R9 sky130_fd_sc_hd__buf_2
vr10 iR10 0 0
xbr10 iR10 0 0 vdd vdd R10 sky130_fd_sc_hd__buf_2
vr11 iR11 0 0
xbr11 iR11 0 0 vdd vdd R11 sky130_fd_sc_hd__buf_2
vr12 iR12 0 0
xbr12 iR12 0 0 vdd vdd R12 sky130_fd_sc_hd__buf_2
vr13 iR13 0 0
xbr13 iR13 0 0 vdd vdd R13 sky130_fd_sc_hd__buf_2
vr14 iR14 0 0
xbr14 iR14 0 0 vdd vdd R14 sky130_fd_sc_hd__buf_2
vr15 iR15 0 0
xbr15 iR15 0 0 vdd vdd R15 sky130_fd_sc_hd__buf_2
vr16 iR16 0 0
xbr16 iR16 0 0 vdd vdd R16 sky130_fd_sc_hd__buf_2
vr17 iR17 0 0
xbr17 iR17 0 0 vdd vdd R17 sky130_fd_sc_hd__buf_2
vr18 iR18 0 0
xbr18 iR18 0 0 vdd vdd R18 sky130_fd_sc_hd__buf_2
vr19 iR19 0 0
xbr19 iR19 0 0 vdd vdd R19 sky130_fd_sc_hd__buf_2
vr20 iR20 0 0
xbr20 iR20 0 0 vdd vdd R20 sky130_fd_sc_hd__buf_2
vr21 iR21 0 0
xbr21 iR21 0 0 vdd vdd R21 sky130_fd_sc_hd__buf_2
vr22 iR22 0 0
xbr22 iR22 0 0 vdd vdd R22 sky130_fd_sc_hd__buf_2
vr23 iR23 0 0
xbr23 iR23 0 0 vdd vdd R23 sky130_fd_sc_hd__buf_2
vr24 iR24 0 0
xbr24 iR24 0 0 vdd vdd R24 sky130_fd_sc_hd__buf_2
vr25 iR25 0 0
xbr25 iR25 0 0 vdd vdd R25 sky130_fd_sc_hd__buf_2
vr26 iR26 0 0
xbr26 iR26 0 0 vdd vdd R26 sky130_fd_sc_hd__buf_2
vr27 iR27 0 0
xbr27 iR27 0 0 vdd vdd R27 sky130_fd_sc_hd__buf_2
vr28 iR28 0 0
xbr28 iR28 0 0 vdd vdd R28 sky130_fd_sc_hd__buf_2
vr29 iR29 0 0
xbr29 iR29 0 0 vdd vdd R29 sky130_fd_sc_hd__buf_2
vr30 iR30 0 0
xbr30 iR30 0 0 vdd vdd R30 sky130_fd_sc_hd__buf_2
vr31 iR31 0 0
xbr31 iR31 0 0 vdd vdd R31 sky130_fd_sc_hd__buf_2
vr32 iR32 0 0
xbr32 iR32 0 0 vdd vdd R32 sky130_fd_sc_hd__buf_2
vr33 iR33 0 0
xbr33 iR33 0 0 vdd vdd R33 sky130_fd_sc_hd__buf_2
vr34 iR34 0 0
xbr34 iR34 0 0 vdd vdd R34 sky130_fd_sc_hd__buf_2
vr35 iR35 0 0
xbr35 iR35 0 0 vdd vdd R35 sky130_fd_sc_hd__buf_2
vr36 iR36 0 0
xbr36 iR36 0 0 vdd vdd R36 sky130_fd_sc_hd__buf_2
vr37 iR37 0 0
xbr37 iR37 0 0 vdd vdd R37 sky130_fd_sc_hd__buf_2
vr38 iR38 0 pwl(0 {0*vdd} {200n+td} {0*vdd} {200n+td+tr} {1*vdd} {400n+td} {1*vdd} {400n+td+tr} {0*vdd} {600n+td} {0*vdd} {600n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd})
xbr38 iR38 0 0 vdd vdd R38 sky130_fd_sc_hd__buf_2
vr39 iR39 0 pwl(0 {0*vdd} {100n+td} {0*vdd} {100n+td+tr} {1*vdd} {300n+td} {1*vdd} {300n+td+tr} {0*vdd} {400n+td} {0*vdd} {400n+td+tr} {1*vdd} {500n+td} {1*vdd} {500n+td+tr} {0*vdd} {600n+td} {0*vdd} {600n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbr39 iR39 0 0 vdd vdd R39 sky130_fd_sc_hd__buf_2
vs0 iS0 0 pwl(0 {0*vdd} {300n+td} {0*vdd} {300n+td+tr} {1*vdd} {500n+td} {1*vdd} {500n+td+tr} {0*vdd} {600n+td} {0*vdd} {600n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbs0 iS0 0 0 vdd vdd S0 sky130_fd_sc_hd__buf_2
vs1 iS1 0 pwl(0 {0*vdd})
xbs1 iS1 0 0 vdd vdd S1 sky130_fd_sc_hd__buf_2
vs2 iS2 0 pwl(0 {0*vdd})
xbs2 iS2 0 0 vdd vdd S2 sky130_fd_sc_hd__buf_2
vs3 iS3 0 pwl(0 {0*vdd} {100n+td} {0*vdd} {100n+td+tr} {1*vdd} {300n+td} {1*vdd} {300n+td+tr} {0*vdd} {400n+td} {0*vdd} {400n+td+tr} {1*vdd} {500n+td} {1*vdd} {500n+td+tr} {0*vdd} {600n+td} {0*vdd} {600n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd} {1700n+td} {0*vdd} {1700n+td+tr} {1*vdd} {1753.3n} {1*vdd} {1753.3n+tr} {0*vdd} {1800n+td} {0*vdd} {1800n+td+tr} {1*vdd} {1852.7n} {1*vdd} {1852.7n+tr} {0*vdd})
xbs3 iS3 0 0 vdd vdd S3 sky130_fd_sc_hd__buf_2
vs4 iS4 0 pwl(0 {0*vdd} {200n+td} {0*vdd} {200n+td+tr} {1*vdd} {400n+td} {1*vdd} {400n+td+tr} {0*vdd} {600n+td} {0*vdd} {600n+td+tr} {1*vdd} {1373n} {1*vdd} {1373n+tr} {0*vdd})
xbs4 iS4 0 0 vdd vdd S4 sky130_fd_sc_hd__buf_2
* PD and MUTE from their pins through buf_2. MUTE: up in the high phase and down in the low
* phase, up in the low phase with a route change under it, down just before a falling
* edge, up with a route change, down just after a falling edge, up just before a rising
* edge and down with a route change.
vmute imute 0 pwl(0 0 820n 0 820.1n {vdd} 870n {vdd} 870.1n 0 960n 0 960.1n {vdd} 1049.8n {vdd} 1049.9n 0
+ 1101n 0 1101.1n {vdd} 1150.3n {vdd} 1150.4n 0 1199.8n 0 1199.9n {vdd} 1301n {vdd} 1301.1n 0)
xbmute imute 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2
* PD: up in the low phase, down in the high phase; up just after a falling edge, down just
* before a rising edge; up and down across a falling edge. The logic's lines follow PD
* 3 ns after it rises (cleared to DUMP, SUB 0) and come back at a rising edge.
vpd ipd 0 pwl(0 0 1370n 0 1370.1n {vdd} 1620n {vdd} 1620.1n 0 1750.3n 0 1750.4n {vdd} 1799.7n {vdd} 1799.8n 0
+ 1849.7n 0 1849.8n {vdd} 1850.3n {vdd} 1850.4n 0)
xbpd ipd 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xdut vddd 0 clk pd mute R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21
+ R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 S0 S1 S2 S3 S4 SWO0
+ SWO1 SWO2 SWO3 SWO4 SWO5 SWO6 SWO7 SWO8 SWO9 SWO10 SWO11 SWO12 SWO13 SWO14 SWO15 SWO16 SWO17
+ SWO18 SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 SWD6 SWD7 SWD8 SWD9 SWD10 SWD11 SWD12 SWD13 SWD14 SWD15
+ SWD16 SWD17 SWD18 SWD19 SWA0 SWA1 SWA2 SWA3 SWA4 SWA5 SWA6 SWA7 SWA8 SWA9 SWA10 SWA11 SWA12
+ SWA13 SWA14 SWA15 SWA16 SWA17 SWA18 SWA19 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 SWB8 SWB9
+ SWB10 SWB11 SWB12 SWB13 SWB14 SWB15 SWB16 SWB17 SWB18 SWB19 SSA0 SSB0 SSD0 SSA1 SSB1 SSD1
+ SSA2 SSB2 SSD2 SSA3 SSB3 SSD3 dac8_drv
* switch gates
cswo0 SWO0 0 5f
cswo1 SWO1 0 5f
cswo2 SWO2 0 5f
cswo3 SWO3 0 5f
cswo4 SWO4 0 5f
cswo5 SWO5 0 5f
cswo6 SWO6 0 5f
cswo7 SWO7 0 5f
cswo8 SWO8 0 5f
cswo9 SWO9 0 5f
cswo10 SWO10 0 5f
cswo11 SWO11 0 5f
cswo12 SWO12 0 5f
cswo13 SWO13 0 5f
cswo14 SWO14 0 5f
cswo15 SWO15 0 5f
cswo16 SWO16 0 5f
cswo17 SWO17 0 5f
cswo18 SWO18 0 5f
cswd0 SWD0 0 5f
cswd1 SWD1 0 5f
cswd2 SWD2 0 5f
cswd3 SWD3 0 5f
cswd4 SWD4 0 5f
cswd5 SWD5 0 5f
cswd6 SWD6 0 5f
cswd7 SWD7 0 5f
cswd8 SWD8 0 5f
cswd9 SWD9 0 5f
cswd10 SWD10 0 5f
cswd11 SWD11 0 5f
cswd12 SWD12 0 5f
cswd13 SWD13 0 5f
cswd14 SWD14 0 5f
cswd15 SWD15 0 5f
cswd16 SWD16 0 5f
cswd17 SWD17 0 5f
cswd18 SWD18 0 5f
cswd19 SWD19 0 5f
cswa0 SWA0 0 5f
cswa1 SWA1 0 5f
cswa2 SWA2 0 5f
cswa3 SWA3 0 5f
cswa4 SWA4 0 5f
cswa5 SWA5 0 5f
cswa6 SWA6 0 5f
cswa7 SWA7 0 5f
cswa8 SWA8 0 5f
cswa9 SWA9 0 5f
cswa10 SWA10 0 5f
cswa11 SWA11 0 5f
cswa12 SWA12 0 5f
cswa13 SWA13 0 5f
cswa14 SWA14 0 5f
cswa15 SWA15 0 5f
cswa16 SWA16 0 5f
cswa17 SWA17 0 5f
cswa18 SWA18 0 5f
cswa19 SWA19 0 5f
cswb0 SWB0 0 5f
cswb1 SWB1 0 5f
cswb2 SWB2 0 5f
cswb3 SWB3 0 5f
cswb4 SWB4 0 5f
cswb5 SWB5 0 5f
cswb6 SWB6 0 5f
cswb7 SWB7 0 5f
cswb8 SWB8 0 5f
cswb9 SWB9 0 5f
cswb10 SWB10 0 5f
cswb11 SWB11 0 5f
cswb12 SWB12 0 5f
cswb13 SWB13 0 5f
cswb14 SWB14 0 5f
cswb15 SWB15 0 5f
cswb16 SWB16 0 5f
cswb17 SWB17 0 5f
cswb18 SWB18 0 5f
cswb19 SWB19 0 5f
cssa0 SSA0 0 5f
cssb0 SSB0 0 5f
cssd0 SSD0 0 5f
cssa1 SSA1 0 5f
cssb1 SSB1 0 5f
cssd1 SSD1 0 5f
cssa2 SSA2 0 5f
cssb2 SSB2 0 5f
cssd2 SSD2 0 5f
cssa3 SSA3 0 5f
cssb3 SSB3 0 5f
cssd3 SSD3 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk vdd pd mute i(vddd) r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r38 r39 s0 s1 s2 s3 s4 swo0 swd0 swa0 swb0 swo1 swd1 swa1 swb1 swo2 swd2 swa2 swb2 swo3 swd3 swa3 swb3 swo4 swd4 swa4 swb4 swd19 swa19 swb19 ssa0 ssb0 ssd0 ssa3 ssb3 ssd3
tran 0.2n 1950n
* supply of the row alone: leakage in a quiet stretch, mean over the seven switching cycles
meas tran iq avg i(vddd) from=720n to=750n
meas tran ia avg i(vddd) from=100n to=700n
meas tran ic avg i(vddd) from=700n to=800n
* in power-down with CLK running, the lines cleared
meas tran ip avg i(vddd) from=1400n to=1600n
let i_static = -iq*1e9
let i_avg = -ia*1e6
let i_clk = -ic*1e6
let i_pd = -ip*1e9
echo "i_static_na = $&i_static"
echo "i_avg_ua = $&i_avg"
echo "i_clock_ua = $&i_clk"
echo "i_pd_clock_na = $&i_pd"
wrdata drv.txt v(clk) v(vdd) v(pd) v(mute) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r38) v(r39) v(s0) v(s1) v(s2) v(s3) v(s4) v(swo0) v(swd0) v(swa0) v(swb0) v(swo1) v(swd1) v(swa1) v(swb1) v(swo2) v(swd2) v(swa2) v(swb2) v(swo3) v(swd3) v(swa3) v(swb3) v(swo4) v(swd4) v(swa4) v(swb4) v(swd19) v(swa19) v(swb19) v(ssa0) v(ssb0) v(ssd0) v(ssa3) v(ssb3) v(ssd3)
.endc
.end
