// dac8_clkgate for synthesis (flow/config.mk reads this file in place of
// rtl/dac8_clkgate.sv): the same module, one sky130_fd_sc_hd__dlclkp_1 integrated clock gate.
// The cell's latch passes GATE while CLK is low and holds it while CLK is high, so gclk has
// no glitch when en moves after a rising edge. flow/icg_keep.tcl marks the instance
// dont_touch (lifted for clock tree synthesis alone), so the flow neither resizes nor
// removes it.
module dac8_clkgate (
    input  clk,
    input  en,
    output gclk
);

  sky130_fd_sc_hd__dlclkp_1 u_icg (
      .CLK (clk),
      .GATE(en),
      .GCLK(gclk)
  );

endmodule
