// dac8_cosim: dac8_logic for ngspice's d_cosim (Verilator, `ngspice vlnggen`).
//
// d_cosim's Verilator shim addresses port bits with a 32-bit `1 << i`, so no port may be
// wider than 31 bits (bits 32 and up alias bits 0 and up); and vlnggen lists the ports in
// the order of Verilator's header, which groups them by storage size (8, 16, 32, 64 bits)
// and keeps declaration order within a group. So: one input vector of 12 bits, and two
// output vectors, both of 17 to 31 bits, declared (and named) in the order they map.
// ngspice maps a bracketed node list onto the vectors MSB first, one vector after the other:
//
//   inputs, 12 nodes:  din[11:0] = {clk, rst_n, pd, cmp_out, code[7:0]}
//     adut [clk rst_n pd cmp_out code7 code6 code5 code4 code3 code2 code1 code0] [...] dut
//
//   outputs, 47 nodes: dout_a[22:0] = {ready, cmp_en, sub[4:0], route[39:24]},
//                      dout_b[23:0] = route[23:0]
//     so the whole list reads {ready, cmp_en, sub[4:0], route[39:0]}, MSB first:
//     [... ready cmp_en sub4 sub3 sub2 sub1 sub0 route39 route38 ... route1 route0]
//
// Build in a run folder: ngspice vlnggen PATH/rtl/dac8_logic.sv PATH/rtl/dac8_cosim.sv
// vlnggen names the library after its first argument ending in ".v"; with these .sv
// sources it writes ".so": rename it (mv .so dac8_cosim.so), then load it with
// .model dut d_cosim simulation="./dac8_cosim.so". tools/logic_sim.py --cosim does both.
// Keep the clock's edges and rst_n's edge apart in a deck: they race.

`timescale 1ns / 1ps

module dac8_cosim (
    input  logic [11:0] din,
    output logic [22:0] dout_a,
    output logic [23:0] dout_b
);

  logic [39:0] route;

  dac8_logic u_logic (
      .clk    (din[11]),
      .rst_n  (din[10]),
      .pd     (din[9]),
      .cmp_out(din[8]),
      .code   (din[7:0]),
      .ready  (dout_a[22]),
      .cmp_en (dout_a[21]),
      .sub    (dout_a[20:16]),
      .route  (route)
  );

  assign dout_a[15:0] = route[39:24];
  assign dout_b       = route[23:0];

endmodule
