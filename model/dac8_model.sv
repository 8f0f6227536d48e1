// dac8_model: real-number model of dac8. rtl/dac8_logic.sv itself
// makes every decision; the analog side is the equations below, evaluated on one sample.
//
//   reference V_T = k T / q, T = temp + 273.15 K;
//             I_LSB = (V_EB + n V_T) / R1 / K        (spice/dac8_bgr.spice: each mirror
//             branch carries (V_EB + n V_T) / R1, and an LSB cell is 1/K of a branch).
//             Defaults as the reference states them at tt, 27 C: R1 = 220 kOhm (11 units
//             of 20.0 kOhm), n = (R1 / R0) ln 24 = 20.0, K = 32, and V_EB = 0.710 V, what a
//             branch of 5.58 uA gives: 5.58 uA x 220 kOhm - 20.0 V_T.
//   units     u = 0..14 MSB (16 LSB cells), 15..18 binary (8, 4, 2, 1), 19 spare (1):
//             I_u from the sample file (amperes); a file with no unit lines gets
//             I_u = N_u I_LSB from the reference's equation (N_u the unit's cells).
//             With the file's units, I_LSB = sum(I_u) / 256.
//   sub-DAC   cells c = 0..3 of 1/8, 1/4, 1/2, 1 LSB: I_sub,c = 2^c / 8 I_LSB, unless the
//             file gives I_sub,c.
//   routes    {cal, side} = route[2u+1 : 2u]: cal = 0: side 1 OUT, 0 DUMP; cal = 1: side 0
//             CALA, 1 CALB. The spare has no OUT switch: cal = 0 is DUMP for it.
//             sub[4] = 1: the cells c with sub[c] = 1 go to CALB, else to CALA; the other
//             cells go to DUMP (sub[3:0] = 0..8 eighths, so 8 is the 1-LSB cell alone).
//   loads     ideal: V_OUT = R_L I_OUT, V_DUMP = R_D I_DUMP, V_A = R_A I_CALA,
//             V_B = R_B I_CALB (the settled values). So V_FS = V_OUT(255) - V_OUT(0) =
//             R_L (I_0 + ... + I_18), and 255 R_L I_LSB with the reference's units.
//   output    after each change of the routes at t_0, V_OUT moves from where it was, V_0,
//             towards its settled value V_inf:
//                 V_OUT(t) = V_inf + (V_0 - V_inf) exp(-(t - t_0) / tau),
//                 tau = R_L (C_L + C_out),  C_L = 2 pF,
//             C_out = 88.9 fF unless the file gives it: the extracted array's OUT-node
//             capacitance with every unit on, its largest (ff_hot, row array_cout).
//   comparator decides at the falling clock edge while cmp_en = 1:
//             cmp_out = (V_A - V_B + offset + noise * n > 0), n a fresh N(0, 1) draw
//             ($dist_normal on the file's seed); cmp_out = 0 while cmp_en = 0.
//   clock     10 MHz; rst_n low from 1 ns to 10 ns before the first rising edge; the
//             model runs until ready, then steps code 0..255, one a clock, and writes the
//             settled V_OUT of each code from the routes the logic registered for it;
//             then holds code 0 for 2 us and steps to 255: settle_ns is the time from that
//             route change until |V_OUT(t) - V_OUT(255)| <= LSB / 2, read in 0.1 ns steps
//             of V_OUT(t) (the equation gives tau ln 510).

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
  localparam int MAX_SETTLE_STEPS = 100000;   // 10 us of 0.1 ns steps
  localparam real K_B = 1.380649e-23;  // J/K
  localparam real Q_E = 1.602176634e-19;      // C

  // the sample
  real    i_unit [NU];                 // A
  real    i_sub [4];                   // A; < 0: not given, nominal
  real    r_l = R_L, r_d = R_D, r_a = R_A, r_b = R_B;        // ohms, the file's if given
  real    offset = 0.0;                // V, added to V_A - V_B
  real    noise = 0.0;                 // V rms, one draw per decision
  integer seed = 1;
  // the reference (spice/dac8_bgr.spice, at tt and 27 C) and the output's capacitances
  real    v_eb = 0.710;                // V
  real    n_ptat = 20.0;               // (R1 / R0) ln 24
  real    r1 = 220e3;                  // ohms
  real    k_mirror = 32.0;             // LSB cells a mirror branch
  real    temp = 27.0;                 // C
  real    c_out = 88.9e-15;            // F, extracted OUT node, every unit on (ff_hot)
  real    c_load = 2e-12;              // F, the specification's load
  real    i_lsb;                       // A

  // the unit's LSB cells, N_u
  function automatic int cells(input int u);
    if (u < NMSB) return 16;
    if (u == NU - 1) return 1;
    return 1 << (NU - 2 - u);          // u = 15..18: 8, 4, 2, 1
  endfunction

  // the logic
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;           // pulsed low at 1 ns: the reset is an edge
  logic [7:0]  code = 8'd0;
  logic        cmp_out = 1'b0;
  logic        ready;
  logic [39:0] route;
  logic [4:0]  sub;
  logic        cmp_en;

  dac8_logic dut (.clk(clk), .rst_n(rst_n), .pd(1'b0), .code(code), .cmp_out(cmp_out), .ready(ready),
                  .route(route), .sub(sub), .cmp_en(cmp_en));

  always #(T_CLK / 2) clk = ~clk;

  // node currents and voltages from the routes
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

  // the output's settling
  real     tau = 0.0;                  // ns, R_L (C_L + C_out)
  real     v_0 = 0.0, v_inf = 0.0;     // V: where V_OUT was at t_0, where it goes
  realtime t_0 = 0.0;                  // ns, the last change of the routes

  function automatic real v_out_at(input realtime t);
    if (!(tau > 0.0)) return v_inf;    // no capacitance (or before the file is read)
    return v_inf + (v_0 - v_inf) * $exp(-(t - t_0) / tau);
  endfunction

  always @(route) begin
    v_0 = v_out_at($realtime);
    t_0 = $realtime;
    nodes();
    v_inf = v_out;
  end

  // comparator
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

  // the sample file
  // Keys are read into a bit vector (Icarus compares those with string literals reliably).
  task automatic read_sample(input string path);
    integer         fd, k, got, given;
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
        else if (key == "v_eb") v_eb = val;
        else if (key == "n") n_ptat = val;
        else if (key == "r1") r1 = val;
        else if (key == "k") k_mirror = val;
        else if (key == "temp") temp = val;
        else if (key == "c_out") c_out = val;
        else if (key == "c_load") c_load = val;
        else $fatal(1, "dac8_model: unknown key %0s", key);
      end
    end
    $fclose(fd);
    given = 0;
    for (int u = 0; u < NU; u++) if (i_unit[u] >= 0.0) given++;
    if (given != 0 && given != NU)
      $fatal(1, "dac8_model: %0d of %0d unit currents given: give all or none", given, NU);
    if (!(r_l > 0.0 && r_d > 0.0 && r_a > 0.0 && r_b > 0.0 && r1 > 0.0 && k_mirror > 0.0))
      $fatal(1, "dac8_model: a load, R1 or K is not positive");
    if (!(c_out >= 0.0 && c_load >= 0.0 && temp > -273.15))
      $fatal(1, "dac8_model: c_out, c_load or temp out of range");
  endtask

  // I_LSB: from the reference's equation when the file gives no units (then every unit is
  // its cells times I_LSB), else sum(I_u) / 256; sub-DAC cell c = 2^c / 8 I_LSB unless given
  task automatic analog_values();
    real v_t;
    v_t = K_B * (temp + 273.15) / Q_E;
    if (i_unit[0] < 0.0) begin
      i_lsb = (v_eb + n_ptat * v_t) / r1 / k_mirror;
      for (int u = 0; u < NU; u++) i_unit[u] = cells(u) * i_lsb;
    end else begin
      i_lsb = 0.0;
      for (int u = 0; u < NU; u++) i_lsb += i_unit[u];
      i_lsb /= 256.0;
    end
    for (int c = 0; c < 4; c++)
      if (i_sub[c] < 0.0) i_sub[c] = i_lsb * (1 << c) / 8.0;
    tau = r_l * (c_load + c_out) * 1e9;
  endtask

  // +ranks=FILE: 15 integers, a permutation of 0..14
  int ranks [NMSB];
  task automatic read_ranks(input string path);
    integer fd;
    bit     seen [NMSB];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dac8_model: cannot open %s", path);
    for (int j = 0; j < NMSB; j++) seen[j] = 1'b0;
    for (int j = 0; j < NMSB; j++) begin
      if ($fscanf(fd, "%d", ranks[j]) != 1) $fatal(1, "dac8_model: %s holds fewer than 15 ranks", path);
      if (ranks[j] < 0 || ranks[j] >= NMSB || seen[ranks[j]])
        $fatal(1, "dac8_model: the ranks of %s are no permutation of 0..14", path);
      seen[ranks[j]] = 1'b1;
    end
    $fclose(fd);
  endtask

  // run
  // +in=FILE the sample, +out=FILE V_OUT of the 256 codes, +ranks=FILE an order found
  // elsewhere (15 ranks), written into the logic's rank registers after READY
  initial begin
    string   in_path, out_path, ranks_path;
    integer  fo, cycles, steps, match;
    bit      apply;
    real     v_first, v_last, lsb;
    realtime t_step;
    if (!$value$plusargs("in=%s", in_path)) $fatal(1, "dac8_model: give +in=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "dac8_model: give +out=FILE");
    read_sample(in_path);
    analog_values();
    apply = $value$plusargs("ranks=%s", ranks_path);
    if (apply) read_ranks(ranks_path);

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
    if (apply) begin                             // the given order into the rank registers
      match = 1;
      for (int j = 0; j < NMSB; j++) begin
        if (dut.rank[j] != ranks[j]) match = 0;
        dut.rank[j] = 4'(ranks[j]);
      end
      $display("model_order_match = %0d", match);
    end

    // V_OUT per code: code changes mid-low, the logic registers its route at the next edge
    fo = $fopen(out_path, "w");
    if (fo == 0) $fatal(1, "dac8_model: cannot write %s", out_path);
    for (int c = 0; c < 256; c++) begin
      @(negedge clk) code = 8'(c);
      @(posedge clk) #1;
      nodes();
      if (c == 0) v_first = v_out;
      if (c == 255) v_last = v_out;
      $fdisplay(fo, "%0d %.15e", c, v_out);
    end
    $fclose(fo);
    lsb = (v_last - v_first) / 255.0;

    // settling of a full-scale step: code 0 held 2 us (53 tau at the default values), then 255
    @(negedge clk) code = 8'd0;
    repeat (20) @(posedge clk);
    @(negedge clk) code = 8'd255;
    @(route);
    t_step = $realtime;
    steps = 0;
    while (!(v_out_at($realtime) >= v_last - lsb / 2.0 && v_out_at($realtime) <= v_last + lsb / 2.0)) begin
      if (steps == MAX_SETTLE_STEPS) $fatal(1, "dac8_model: the full-scale step did not settle in %0d steps", steps);
      #0.1 steps++;
    end
    $display("i_lsb_na = %.6f", i_lsb * 1e9);
    $display("fs_v = %.6f", v_last - v_first);
    $display("tau_ns = %.4f", tau);
    $display("settle_ns = %.1f", $realtime - t_step);
    $display("model_done = 1");
    $finish;
  end

endmodule
