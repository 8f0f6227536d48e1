* cmp_timing: decision delay, input capacitance and supply current of dac8_cmp
* Decision delay: inputs at 0.22 V common mode behind 72 kOhm and 60 fF (the CAL nodes);
* V(INP) - V(INN) alternates +1 mV / -1 mV (0.08 LSB_cal), changing 2 ns after each rising
* edge, so OUTP toggles every cycle. Delay from CLK falling through VDD/2 to OUTP through
* VDD/2, worst of rise and fall over two cycles each; limit 20 ns. The same with
* 6.25 mV (0.5 LSB_cal) is printed too.
* Input capacitance: a second instance, latch in reset, EN high, INN held at 0.22 V: the AC
* current into INP at 1 MHz, C = Im(I)/(2 pi f V). INN alike by symmetry.
* Supply current: EN high for 3 us (clocked, mean over the last 1 us), then EN low with
* the clock still running (mean over 4 to 5 us): no static current (<= 10 nA).
* OUTP must be low with EN low: outp_en_low_v. EN rises again at 5 us: enable_ns is the
* time from there to the first falling edge from which every decision (+-1 mV) is right,
* over 2 us; bias_settle_ns the time to bring the bias line NB within 1 mV of its level
* (it charges the tail gates through R_B).
.param vcm=0.22 vd1=1m vd2=6.25m
vdd vdd 0 {vdd}
vck ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
ven enin 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 5u 0 5.002u {vdd})

* clock and enable through the kit's cells, as on the chip: clkbuf_2 drives the CLK net
* (about 30 fF), of which the latch row's share is a capacitor here (its input gate and
* 10 fF of wire); CMP_EN is a buf_2 of the logic. The cells have a supply of their own, so
* that i(vdd) is the comparator's alone.
vddl vddl 0 {vdd}
xck ckin 0 0 vddl vddl ck sky130_fd_sc_hd__clkbuf_2
cck ck 0 12.5f
xen enin 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
* +-1 mV for 1.5 us, then +-6.25 mV; sign flips 2 ns after each rising edge (the route
* and sub-DAC of the array move then)
vsg sg 0 pulse(1 -1 2n 0.1n 0.1n 99.9n 200n)
vam am 0 pwl(0 {vd1} 1.5u {vd1} 1.501u {vd2} 4u {vd2} 4.001u {vd1})
bp srcp 0 v = {vcm} + v(sg)*v(am)/2
bn srcn 0 v = {vcm} - v(sg)*v(am)/2
rp srcp inp 72k
rn srcn inn 72k
cp inp 0 60f
cn inn 0 60f
xdut vdd 0 inp inn ck en outp dac8_cmp
cl outp 0 10f
* input-capacitance instance, own supply
vdd2 vdd2 0 {vdd}
vac inp2 0 dc {vcm} ac 1
vdc inn2 0 {vcm}
xcap vdd2 0 inp2 inn2 vdd2 vdd2 outp2 dac8_cmp
.control
set num_threads=1
* the latch resolves 1 mV at the input (13 to 18 mV at its own inputs) in about 0.3 ns while
* its nodes swing 1.8 V: at the default reltol the time-step error decides some 1 mV
* decisions (seen at ss_cold, notes/cmp-sim-accuracy.md, notes/cmp-input-cap.md)
option reltol=1e-4
op
ac lin 1 1e6 1e6
let cin = abs(imag(i(vac)))/(2*pi*1e6)*1e15
echo "cin_ff = $&cin"
save v(outp) v(ck) v(vdd) v(sg) i(vdd) v(xdut.nb)
tran 0.5n 7.1u
let half = v(vdd)[0]/2
set halfv = "$&half"
* OUTP falls at odd falling edges (input -), rises at even ones (input +): each delay is
* from the edge to the first OUTP crossing after it. 1 mV: edges 9 to 12 (0.85 to 1.15 us)
meas tran df1 trig v(ck) val=$halfv fall=9 targ v(outp) val=$halfv fall=1 td=0.85u
meas tran dr1 trig v(ck) val=$halfv fall=10 targ v(outp) val=$halfv rise=1 td=0.95u
meas tran df2 trig v(ck) val=$halfv fall=11 targ v(outp) val=$halfv fall=1 td=1.05u
meas tran dr2 trig v(ck) val=$halfv fall=12 targ v(outp) val=$halfv rise=1 td=1.15u
let d1 = max(max(dr1,df1),max(dr2,df2))*1e9
echo "delay_ns = $&d1"
* 6.25 mV: edges 21 and 22 (2.05, 2.15 us)
meas tran ef1 trig v(ck) val=$halfv fall=21 targ v(outp) val=$halfv fall=1 td=2.05u
meas tran er1 trig v(ck) val=$halfv fall=22 targ v(outp) val=$halfv rise=1 td=2.15u
let d2 = max(er1,ef1)*1e9
echo "delay_half_lsb_ns = $&d2"
meas tran ion avg i(vdd) from=2u to=3u
meas tran ioff avg i(vdd) from=4u to=5u
let i_on = -ion*1e6
let i_off = -ioff*1e9
echo "i_en_high_ua = $&i_on"
echo "i_en_low_na = $&i_off"
meas tran vlo max v(outp) from=3.5u to=5u
echo "outp_en_low_v = $&vlo"
* decisions after EN rises: edge k at 5.05u + k*100n, read 30 ns later
let tbad = 4.95u
let k = 0
repeat 20
  let te = 5.05u + k*100n
  let tr = te + 30n
  meas tran okout find v(outp) at=tr
  meas tran oksg find v(sg) at=te
  if ((okout > half) ne (oksg > 0))
    let tbad = te
  end
  let k = k + 1
end
let ten = (tbad + 100n - 5u)*1e9
echo "enable_ns = $&ten"
* bias line within 1 mV of its final level (a few % of the tail currents)
meas tran nbf find v(xdut.nb) at=7u
let nb1 = nbf + 1m
meas tran tnb when v(xdut.nb)=nb1 fall=last
let tbias = (tnb - 5u)*1e9
echo "bias_settle_ns = $&tbias"
.endc
.end
