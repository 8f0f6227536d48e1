* cmp_offset: input-referred offset and hysteresis of dac8_cmp, slow ramps at 10 MHz
* Each input is a Thevenin source behind 72 kOhm (R_A, R_B) with 60 fF of the rest of its
* CAL node, so kickback and input load act as in the array. Common mode 0.22 V.
* V(INP) - V(INN) ramps from -20 mV up to +20 mV over 20 us (0.2 mV per clock), then back
* down. OUTP = 1 means V(INP) > V(INN). The falling clock edge whose decision first turns
* OUTP high (low) gives the up (down) trip point; offset_mv is their mean (the
* input-referred offset, read to 0.1 mV), hysteresis_mv their difference (memory of the
* previous decision; one 0.2 mV ramp step is always in it). Over mismatch samples: sigma
* of offset_mv <= 3.75 mV (0.3 LSB_cal).
.param vcm=0.22 vspan=0.04 t0=1u tr=20u
vdd vdd 0 {vdd}
vck ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
ven enin 0 {vdd}

* clock and enable through the kit's cells, as on the chip: clkbuf_2 drives the CLK net
* (about 30 fF), of which the latch row's share is a capacitor here (its input gate and
* 10 fF of wire); CMP_EN is a buf_2 of the logic. The cells have a supply of their own, so
* that i(vdd) is the comparator's alone.
vddl vddl 0 {vdd}
xck ckin 0 0 vddl vddl ck sky130_fd_sc_hd__clkbuf_2
cck ck 0 12.5f
xen enin 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
vdif dif 0 pwl(0 {-vspan/2} {t0} {-vspan/2} {t0+tr} {vspan/2} {t0+tr+0.5u} {vspan/2}
+ {t0+2*tr+0.5u} {-vspan/2})
bp srcp 0 v = {vcm} + v(dif)/2
bn srcn 0 v = {vcm} - v(dif)/2
rp srcp inp 72k
rn srcn inn 72k
cp inp 0 60f
cn inn 0 60f
xdut vdd 0 inp inn ck en outp dac8_cmp
cl outp 0 10f
.control
set num_threads=1
* the latch resolves a few mV at its inputs in 0.3 ns: the default reltol (1e-3 of 1.8 V)
* lets truncation error decide (notes/cmp-sim-accuracy.md)
option reltol=1e-4
save v(outp) v(dif) v(vdd)
tran 2n 42u
let half = v(vdd)[0]/2
set halfv = "$&half"
meas tran tup when v(outp)=$halfv rise=1 from=0.9u
meas tran tdn when v(outp)=$halfv fall=1 from=21.2u
* the deciding falling edge is the last one before the output moves
let kup = floor((tup - 50n)/100n)
let kdn = floor((tdn - 50n)/100n)
let tdup = kup*100n + 50n
let tddn = kdn*100n + 50n
meas tran vup find v(dif) at=tdup
meas tran vdn find v(dif) at=tddn
let vos = (vup + vdn)/2*1000
let vhy = (vup - vdn)*1000
echo "offset_mv = $&vos"
echo "hysteresis_mv = $&vhy"
.endc
.end
