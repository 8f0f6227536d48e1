// dac8_clkgate: integrated clock gate of dac8_logic, the function of the kit's
// sky130_fd_sc_hd__dlclkp (review R9).
//
// A latch, transparent while clk is low, holds en through the high phase, and
// gclk = clk & the latched en. So en may change at any time while clk is high (after a
// rising edge, as a register output does) without a glitch or a shortened pulse on gclk:
// a change takes effect at the next rising edge. This model serves the simulations
// (Icarus, Verilator in d_cosim) and Yosys; synthesis maps the same module onto the kit's
// cell (flow/dac8_clkgate_hd.v, pins CLK, GATE, GCLK).

`timescale 1ns / 1ps

module dac8_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);

  logic en_latched;

  always_latch begin                     // the gate's latch: open while clk is low
    if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;

endmodule
