* loads_nodes: capacitance of the loads' nodes on dac8_loads alone
* Each node is held at its working voltage (OUT and DUMP at 0.8 V, mid-scale, CALA and CALB at
* 0.2 V), and its capacitance is Im(Y)/omega at 1 MHz: the kit's poly-to-substrate model of
* the segments and, extracted, the heads and wiring. The real part (the resistors) drops out.
vout out 0 dc 0.8 ac 1
vdump dump 0 dc 0.8
vcala cala 0 dc 0.2
vcalb calb 0 dc 0.2
xl 0 out dump cala calb dac8_loads
.control
set num_threads=1
save i(vout) i(vdump) i(vcala) i(vcalb)
ac lin 1 1meg 1meg
let out_ff = abs(imag(i(vout))) / (2 * 3.14159265 * 1e6) * 1e15
echo out_ff = "$&out_ff"
alter vout ac = 0
alter vdump ac = 1
ac lin 1 1meg 1meg
let dump_ff = abs(imag(i(vdump))) / (2 * 3.14159265 * 1e6) * 1e15
echo dump_ff = "$&dump_ff"
alter vdump ac = 0
alter vcala ac = 1
ac lin 1 1meg 1meg
let cala_ff = abs(imag(i(vcala))) / (2 * 3.14159265 * 1e6) * 1e15
echo cala_ff = "$&cala_ff"
alter vcala ac = 0
alter vcalb ac = 1
ac lin 1 1meg 1meg
let calb_ff = abs(imag(i(vcalb))) / (2 * 3.14159265 * 1e6) * 1e15
echo calb_ff = "$&calb_ff"
.endc
.end
