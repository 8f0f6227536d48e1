* cmp_noise: input-referred noise of the dac8_cmp preamp (.noise), its DC gain and levels
* The latch is held in reset (CLK high), EN high, both inputs at the 0.22 V CAL-node
* common mode from ideal sources (the CAL resistors' own noise belongs to the node, not
* to the comparator). The preamp output (stage-2 drains, what the latch samples) noise is
* integrated from 10 kHz (slower noise is constant over the two SAR runs of a load swap,
* 0.8 us apart, and cancels like offset) to 10 GHz, and divided by the DC gain.
* Limit 0.05 LSB_cal = 0.625 mV rms. Also prints the DC gain from INP-INN to the latch
* input (>= 10), the same at the input range ends 0.02 V and 0.45 V, and the output level.
vdd vdd 0 {vdd}
vck ckin 0 {vdd}
ven enin 0 {vdd}

* clock and enable through the kit's cells, as on the chip: clkbuf_2 drives the CLK net
* (about 30 fF), of which the latch row's share is a capacitor here (its input gate and
* 10 fF of wire); CMP_EN is a buf_2 of the logic. The cells have a supply of their own, so
* that i(vdd) is the comparator's alone.
vddl vddl 0 {vdd}
xck ckin 0 0 vddl vddl ck sky130_fd_sc_hd__clkbuf_2
cck ck 0 12.5f
xen enin 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
vip inp 0 dc 0.22 ac 1
vin inn 0 dc 0.22
xdut vdd 0 inp inn ck en outp dac8_cmp
cl outp 0 10f
.control
set num_threads=1
op
let vcm1 = (v(xdut.d1p)+v(xdut.d1n))/2
let vcm2 = (v(xdut.d2p)+v(xdut.d2n))/2
let vsd_t1 = v(vdd)-v(xdut.s1)
let vsd_p2 = v(xdut.s2)-v(xdut.d2p)
* i_static_ua counts the SR hold too, which .op may leave midway (up to 45 uA more, seen at
* fs_hot and ff_cold_hiv); the comparator's on current is cmp_timing's i_en_high_ua
let i_on = -i(vdd)*1e6
echo "pre1_level_v = $&vcm1"
echo "pre2_level_v = $&vcm2"
echo "tail1_vsd_v = $&vsd_t1"
echo "pair2_vsd_v = $&vsd_p2"
echo "i_static_ua = $&i_on"
ac dec 10 1e3 1e10
let g2 = mag(v(xdut.d2p)-v(xdut.d2n))
let g1 = mag(v(xdut.d1p)-v(xdut.d1n))
meas ac gain_dc find g2 at=1e3
meas ac gain1_dc find g1 at=1e3
let g2n = g2/gain_dc
meas ac f3db when g2n=0.70711 fall=1
echo "gain = $&gain_dc"
let gdc = gain_dc
set gdcv = $&gdc
echo "gain_stage1 = $&gain1_dc"
let f3db_mhz = f3db/1e6
echo "bw_mhz = $&f3db_mhz"
noise v(xdut.d2p,xdut.d2n) vip dec 20 1e4 1e10
setplot noise2
* onoise_total is the integrated rms output noise in V
let vn_mv = onoise_total/$gdcv*1000
echo "noise_mv = $&vn_mv"
* gain at the ends of the input range (CAL nodes 0.12..0.35 V, 100 mV spare)
alter vip dc = 0.02
alter vin dc = 0.02
ac dec 10 1e3 1e4
let g2 = mag(v(xdut.d2p)-v(xdut.d2n))
meas ac gain_lo find g2 at=1e3
echo "gain_cm_low = $&gain_lo"
alter vip dc = 0.45
alter vin dc = 0.45
ac dec 10 1e3 1e4
let g2 = mag(v(xdut.d2p)-v(xdut.d2n))
meas ac gain_hi find g2 at=1e3
echo "gain_cm_high = $&gain_hi"
.endc
.end
