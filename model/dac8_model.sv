// dac8_model: real-number model of dac8's calibration and static output (architecture,
// "Model"). rtl/dac8_logic.sv itself makes every decision; the analog side is the
// equations below, evaluated on one sample's currents.
//
//   units     u = 0..14 MSB (16 LSB cells), 15..18 binary (8, 4, 2, 1), 19 spare (1):
//             I_u from the sample file (amperes).
//   sub-DAC   cells c = 0..3 of 1/8, 1/4, 1/2, 1 LSB, I_LSB = sum(I_u) / 256, unless the
//             file gives I_sub,c.
//   routes    {cal, side} = route[2u+1 : 2u]: cal = 0: side 1 OUT, 0 DUMP; cal = 1: side 0
//             CALA, 1 CALB. The spare has no OUT switch: cal = 0 is DUMP for it.
//             sub[4] = 1: the cells c with sub[c] = 1 go to CALB, else to CALA; the other
//             cells go to DUMP (sub[3:0] = 0..8 eighths, so 8 is the 1-LSB cell alone).
//   loads     ideal: V_OUT = R_L I_OUT, V_DUMP = R_D I_DUMP, V_A = R_A I_CALA,
//             V_B = R_B I_CALB.
//   comparator decides at the falling clock edge while cmp_en = 1:
//             cmp_out = (V_A - V_B + offset + noise * n > 0), n a fresh N(0, 1) draw
//             ($dist_normal on the file's seed); cmp_out = 0 while cmp_en = 0.
//   clock     10 MHz; rst_n low from 1 ns to 10 ns before the first rising edge; the
//             model runs until ready, then steps code 0..255, one a clock, and writes
//             V_OUT of each code from the routes the logic registered for it.
// Not modelled yet: the output's settling, tau = R_L (2 pF + C_out), and V_FS from the
// reference's equation, I_LSB = (V_EB + n V_T) / R1 / 32. The currents come from the file.
//
// Plusargs: +in=FILE (the sample: lines "KEY VALUE" or "unit U VALUE" / "sub C VALUE";
// keys r_l r_d r_a r_b offset noise seed; a lone '#' starts a comment line), +out=FILE
// (256 lines "CODE V_OUT"). Prints "rank J R" and "d K D" (d_k in sixteenths of an LSB)
// as read from the logic, and "ready_ns = T".

`timescale 1ns / 1ps

module dac8_model #(
    parameter real R_L = 18e3,         // ohms; loads when the file gives none
    parameter real R_D = 18e3,
    parameter real R_A = 72e3,
    parameter real R_B = 72e3
);

  localparam int NU = 20;              // units 0..19
  localparam int NMSB = 15;
  localparam realtime T_CLK = 100.0;   // ns, 10 MHz
  localparam int MAX_CYCLES = 1000;    // ready is due at edge 325

  // ---- the sample --------------------------------------------------------------------
  real    i_unit [NU];                 // A
  real    i_sub [4];                   // A; < 0: not given, nominal
  real    r_l = R_L, r_d = R_D, r_a = R_A, r_b = R_B;        // ohms, the file's if given
  real    offset = 0.0;                // V, added to V_A - V_B
  real    noise = 0.0;                 // V rms, one draw per decision
  integer seed = 1;

  // ---- the logic -----------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;           // pulsed low at 1 ns: the reset is an edge
  logic [7:0]  code = 8'd0;
  logic        cmp_out = 1'b0;
  logic        ready;
  logic [39:0] route;
  logic [4:0]  sub;
  logic        cmp_en;

  dac8_logic dut (.clk(clk), .rst_n(rst_n), .code(code), .cmp_out(cmp_out), .ready(ready),
                  .route(route), .sub(sub), .cmp_en(cmp_en));

  always #(T_CLK / 2) clk = ~clk;

  // ---- node currents and voltages from the routes ----------------------------------------
  real i_out, i_dump, i_cala, i_calb;
  real v_out, v_dump, v_a, v_b;

  task automatic nodes();
    i_out = 0.0; i_dump = 0.0; i_cala = 0.0; i_calb = 0.0;
    for (int u = 0; u < NU; u++) begin
      case ({route[2*u+1], route[2*u]})
        2'b01:   if (u == NU - 1) i_dump += i_unit[u]; else i_out += i_unit[u];
        2'b00:   i_dump += i_unit[u];
        2'b10:   i_cala += i_unit[u];
        default: i_calb += i_unit[u];
      endcase
    end
    for (int c = 0; c < 4; c++) begin
      if (!sub[c])     i_dump += i_sub[c];
      else if (sub[4]) i_calb += i_sub[c];
      else             i_cala += i_sub[c];
    end
    v_out  = r_l * i_out;
    v_dump = r_d * i_dump;
    v_a    = r_a * i_cala;
    v_b    = r_b * i_calb;
  endtask

  // ---- comparator ----------------------------------------------------------------------
  integer decisions = 0;
  always @(negedge clk) begin
    if (cmp_en) begin
      real n;
      nodes();
      n = $dist_normal(seed, 0, 1000000) / 1.0e6;
      cmp_out <= (v_a - v_b + offset + noise * n > 0.0);
      decisions++;
    end else begin
      cmp_out <= 1'b0;
    end
  end

  // ---- the sample file -----------------------------------------------------------------
  // Keys are read into a bit vector (Icarus compares those with string literals reliably).
  task automatic read_sample(input string path);
    integer         fd, k, got;
    reg [8*16-1:0]  key;
    reg [8*256-1:0] rest;
    real            val;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dac8_model: cannot open %s", path);
    for (int u = 0; u < NU; u++) i_unit[u] = -1.0;
    for (int c = 0; c < 4; c++) i_sub[c] = -1.0;
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key == "#") begin
        got = $fgets(rest, fd);
      end else if (key == "unit" || key == "sub") begin
        if ($fscanf(fd, "%d %f", k, val) != 2) $fatal(1, "dac8_model: bad %0s line", key);
        if (key == "unit" && k >= 0 && k < NU) i_unit[k] = val;
        else if (key == "sub" && k >= 0 && k < 4) i_sub[k] = val;
        else $fatal(1, "dac8_model: %0s %0d out of range", key, k);
      end else begin
        if ($fscanf(fd, "%f", val) != 1) $fatal(1, "dac8_model: no value for %0s", key);
        if (key == "r_l") r_l = val;
        else if (key == "r_d") r_d = val;
        else if (key == "r_a") r_a = val;
        else if (key == "r_b") r_b = val;
        else if (key == "offset") offset = val;
        else if (key == "noise") noise = val;
        else if (key == "seed") seed = $rtoi(val);
        else $fatal(1, "dac8_model: unknown key %0s", key);
      end
    end
    $fclose(fd);
    for (int u = 0; u < NU; u++)
      if (i_unit[u] < 0.0) $fatal(1, "dac8_model: no current for unit %0d", u);
  endtask

  // I_LSB = sum(I_u) / 256; sub-DAC cell c = 2^c / 8 I_LSB unless given
  task automatic nominal_sub();
    real i_lsb;
    i_lsb = 0.0;
    for (int u = 0; u < NU; u++) i_lsb += i_unit[u];
    i_lsb /= 256.0;
    for (int c = 0; c < 4; c++)
      if (i_sub[c] < 0.0) i_sub[c] = i_lsb * (1 << c) / 8.0;
  endtask

  // ---- run -------------------------------------------------------------------------------
  initial begin
    string  in_path, out_path;
    integer fo, cycles;
    if (!$value$plusargs("in=%s", in_path)) $fatal(1, "dac8_model: give +in=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "dac8_model: give +out=FILE");
    read_sample(in_path);
    nominal_sub();

    #1.0 rst_n = 1'b0;
    #(T_CLK / 2 - 11.0) rst_n = 1'b1;            // released 10 ns before the first edge
    cycles = 0;
    while (ready !== 1'b1 && cycles < MAX_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (ready !== 1'b1) $fatal(1, "dac8_model: no ready within %0d cycles", MAX_CYCLES);
    $display("ready_ns = %0.1f", $realtime);
    $display("decisions = %0d", decisions);
    for (int j = 0; j < NMSB; j++) $display("rank %0d %0d", j, dut.rank[j]);
    for (int j = 0; j < NMSB; j++) $display("d %0d %0d", j, dut.d15[j] / 15);

    // V_OUT per code: code changes mid-low, the logic registers its route at the next edge
    fo = $fopen(out_path, "w");
    if (fo == 0) $fatal(1, "dac8_model: cannot write %s", out_path);
    for (int c = 0; c < 256; c++) begin
      @(negedge clk) code = 8'(c);
      @(posedge clk) #1;
      nodes();
      $fdisplay(fo, "%0d %.15e", c, v_out);
    end
    $fclose(fo);
    $display("model_done = 1");
    $finish;
  end

endmodule
