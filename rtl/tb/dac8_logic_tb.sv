// dac8_logic_tb: the logic's own bench (Icarus, -g2012), run by tools/logic_sim.py.
//
// Reads +vectors=FILE, written by tools/logic_sim.py from python/dac8ref/order.py:
//   first line: number of sets
//   one line a set: flip reset_at ra rb off i0 .. i19 s1_0 .. s1_14 s2_0 .. s2_14 rank0 .. rank14
//                   then t_p_1 .. t_p_5 for p = 0 .. 29 (configuration p = 2k + c)
//     i_u     unit currents in 1/64 LSB (units 0..14 MSB, 15..18 binary 8 4 2 1, 19 spare)
//     ra, rb  CALA and CALB loads (relative, about 1000)
//     off     comparator offset, in (1/64 LSB) x load units
//     flip    -1, or the SAR decision (0 or 1) that the comparator gets wrong whenever it is
//             made less than NEAR from its threshold (a node not fully settled)
//     reset_at 0, or the cycle of calibration at which rst_n is pulsed once more
//     s1, s2, rank: what the reference finds.
//     t_p_i   the SAR's trial i = 1..5 of configuration p (eighths), wrong decisions included
// The comparator model decides at each falling edge from what the routes and sub put on
// CALA and CALB: cmp_out = (I_A R_A - I_B R_B + off > 0), held until the next decision.
// Every set begins with rst_n pulsed while the previous set is in operation, so each set
// after the first is a recalibration. `code` takes a random value every cycle until ready,
// then counts up through all 256 codes.
//
// Checks, each counted at most once a set:
//   timeline  route, sub and cmp_en as the timeline says, cycle by cycle, with code moving
//             (code before the apply edge is ignored)
//   sar       on the ports: sub carries the reference's five SAR trials of every
//             configuration, one a cycle; through hierarchy (RTL only): s1 and 15 (s1 - s2) of
//             every unit equal the reference (comparator with offset, load mismatch, and the
//             wrong early decisions of `flip`)
//   preready  routes equal the decoded code through the reference order on the apply edge
//             and the three edges after it (the four cycles before ready)
//   decode    the same for all 256 codes after ready
//   ready     ready rises on edge 325 after the release of rst_n (<= 328), not before
//   reset     rst_n low clears ready, cmp_en, sub and every route at once (within
//             SETTLE ns: 1 on the RTL, 5 at gate level, where each flip-flop takes 1 ns)
//   gate      the gated clock (review R9) rises on every edge from the release of rst_n up
//             to edge 325 (so again after each rst_n pulse in operation) and on none after
//             it, while route still takes a new code every edge (decode). It reads dut.gclk
//             on the RTL; at gate level the GCLK net of the kit's clock gate cell, which
//             tools/logic_sim.py finds in the netlist and names in an include file (define
//             GCLK_PROBE_FILE); with NO_GCLK defined (a netlist without that cell) the bench
//             leaves it out and says so, and tools/logic_sim.py counts that as a failure.
// Define GL for a gate-level netlist: the checks through hierarchy (sar's s1 and 15 d) are
// skipped there, and the bench prints that they are.
// Prints "TB wrong decisions = N", "TB sets = N" and "TB failures = N"; details of each
// failed check above them.

`timescale 1ns / 1ps

module dac8_logic_tb;

  localparam int NMSB = 15;
  localparam int NU = 20;
  localparam int T = 100;                  // 10 MHz
  localparam int M = 65;                   // first configuration edge
  localparam int APPLY = M + 240 + 16;     // 321
  localparam int READY_EDGE = APPLY + 4;   // 325
  localparam int READY_MAX = 328;
  localparam longint NEAR = 22 * 1000;     // 2.75 eighths of an LSB (loads about 1000)

  localparam int K_TIMELINE = 0, K_SAR = 1, K_PREREADY = 2, K_DECODE = 3, K_READY = 4, K_RESET = 5;
  localparam int K_GATE = 6;
  localparam int NK = 7;
  string kname [NK] = '{"timeline", "sar", "preready", "decode", "ready", "reset", "gate"};
`ifdef GL
  localparam int SETTLE = 5;               // ns after an edge: unit-delay flip-flops, 1 ns each
`else
  localparam int SETTLE = 1;
`endif

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  code = 8'h00;
  logic        cmp_out = 1'b0;
  wire         ready, cmp_en;
  wire  [39:0] route;
  wire  [4:0]  sub;

  dac8_logic dut (
      .clk(clk), .rst_n(rst_n), .code(code), .cmp_out(cmp_out),
      .ready(ready), .route(route), .sub(sub), .cmp_en(cmp_en)
  );

  always #(T / 2) clk = ~clk;              // rising edges at 50, 150, ...

  // the gated clock
`ifdef GL
`ifdef GCLK_PROBE_FILE
  `include `GCLK_PROBE_FILE                // wire gclk_probe = dut.<the gate cell's GCLK net>;
`endif
`else
  wire gclk_probe = dut.gclk;
`endif
  int gclk_rises = 0, rises_low = 0;       // rises so far; the count in the low phase of clk
`ifndef NO_GCLK
  always @(posedge gclk_probe) gclk_rises++;
`endif
  always @(negedge clk) rises_low = gclk_rises;

  // the current set
  longint cur [NU];
  longint ra, rb, off;
  int     flip, reset_at;
  int     exp_s1 [NMSB], exp_s2 [NMSB], exp_rank [NMSB];
  int     exp_trial [2 * NMSB][1:5];       // SAR trials 1..5 of each configuration
  int     set_no;
  bit     failed [NK];
  int     failures;

  task automatic fail(input int kind, input string what);
    if (!failed[kind]) $display("FAIL set %0d %s: %s", set_no, kname[kind], what);
    failed[kind] = 1'b1;
  endtask

  // expected outputs
  function automatic logic [39:0] meas_route(input int k, input int c);
    logic [39:0] r;
    r = '0;
    r[2*k +: 2] = {1'b1, c[0]};
    for (int u = NMSB; u < NU; u++) r[2*u +: 2] = {1'b1, ~c[0]};
    return r;
  endfunction

  function automatic logic [39:0] decode(input logic [7:0] c);
    logic [39:0] r;
    r = '0;
    for (int j = 0; j < NMSB; j++) r[2*j] = exp_rank[j] < int'(c[7:4]);
    for (int b = 0; b < 4; b++) r[2*(NMSB + b)] = c[3 - b];
    return r;
  endfunction

  function automatic int sub_value(input logic [4:0] s);
    return s[4] ? int'(s[3:0]) : -int'(s[3:0]);
  endfunction

  // sub of a signed trial (eighths): sign 1 = CALB for t > 0, and 0 for t = 0
  function automatic logic [4:0] sub_code(input int t);
    if (t > 0) return {1'b1, 4'(t)};
    if (t < 0) return {1'b0, 4'(-t)};
    return 5'd0;
  endfunction

  // comparator model: decides at the falling edge
  int n = 0;                               // rising edges since the release of rst_n
  int flips = 0;                           // wrong decisions made
  bit running = 1'b0;

  always @(negedge clk) begin
    longint ia, ib, margin;
    int s, ph, decision;
    ia = 0;
    ib = 0;
    for (int u = 0; u < NU; u++)
      if (route[2*u+1]) begin
        if (route[2*u]) ib += cur[u];
        else ia += cur[u];
      end
    s = sub_value(sub);
    if (s > 0) ib += 8 * s;
    if (s < 0) ia += -8 * s;
    margin = ia * ra - ib * rb + off;
    decision = -1;
    if (running && n >= M && n < M + 240) begin
      ph = (n - M) % 8;
      decision = ph - 2;
    end
    if (!cmp_en) cmp_out <= 1'b0;
    else if (decision == flip && decision >= 0 && (margin < NEAR && margin > -NEAR)) begin
      cmp_out <= !(margin > 0);            // a wrong decision near the threshold
      flips++;
    end else cmp_out <= margin > 0;
  end

  // cycle monitor
  int ready_edge;
  always @(posedge clk) begin
    logic [7:0] c;
    logic [39:0] want;
    int p, ph, k;
    c = code;                              // the code this edge registers
    if (running) begin
      n = n + 1;
      #(SETTLE);
`ifndef NO_GCLK
      if (n <= READY_EDGE && gclk_rises != rises_low + 1)
        fail(K_GATE, $sformatf("edge %0d: the gated clock rose %0d times, expected once", n, gclk_rises - rises_low));
      if (n > READY_EDGE && gclk_rises != rises_low)
        fail(K_GATE, $sformatf("edge %0d: the gated clock rose %0d times after ready, expected none", n, gclk_rises - rises_low));
`endif
      if (n < M) begin
        if (route !== '0 || sub !== '0 || cmp_en !== 1'b0)
          fail(K_TIMELINE, $sformatf("edge %0d: route %h sub %b cmp_en %b in the reference wait", n, route, sub, cmp_en));
      end else if (n < M + 240) begin
        p = (n - M) / 8;
        ph = (n - M) % 8;
        k = p / 2;
        want = meas_route(k, p % 2);
        if (route !== want || cmp_en !== 1'b1)
          fail(K_TIMELINE, $sformatf("edge %0d: route %h, expected %h (unit %0d conf %0d), cmp_en %b", n, route, want, k, p % 2 + 1, cmp_en));
        if (ph <= 2 && sub !== '0)
          fail(K_TIMELINE, $sformatf("edge %0d: sub %b during settle", n, sub));
        if (sub[3:0] > 4'd8 || sub === 5'b10000 || $isunknown(sub))
          fail(K_TIMELINE, $sformatf("edge %0d: sub %b not a legal value", n, sub));
        if (ph >= 3 && sub !== sub_code(exp_trial[p][ph - 2]))
          fail(K_SAR, $sformatf("edge %0d: unit %0d conf %0d trial %0d: sub %b, reference %0d", n, k, p % 2 + 1, ph - 2, sub, exp_trial[p][ph - 2]));
`ifndef GL
        if (ph == 0 && p % 2 == 1 && dut.s1 !== 5'(exp_s1[k]))
          fail(K_SAR, $sformatf("unit %0d: s1 = %0d, reference %0d", k, $signed(dut.s1), exp_s1[k]));
`endif
      end else if (n < APPLY) begin
        if (route !== '0 || sub !== '0 || cmp_en !== 1'b1)
          fail(K_TIMELINE, $sformatf("edge %0d: route %h sub %b cmp_en %b while ordering", n, route, sub, cmp_en));
      end else begin
        want = decode(c);
        if (route !== want)
          fail(n < READY_EDGE ? K_PREREADY : K_DECODE,
               $sformatf("edge %0d: code %h route %h, expected %h", n, c, route, want));
        if (sub !== '0 || cmp_en !== 1'b0)
          fail(K_TIMELINE, $sformatf("edge %0d: sub %b cmp_en %b after the apply edge", n, sub, cmp_en));
      end
`ifndef GL
      if (n >= M + 16 && n <= M + 240 && (n - M) % 16 == 0) begin
        k = (n - M) / 16 - 1;
        if (dut.d15[k] !== 9'(15 * (exp_s1[k] - exp_s2[k])))
          fail(K_SAR, $sformatf("unit %0d: 15 d = %0d, reference 15 (%0d - %0d)", k, $signed(dut.d15[k]), exp_s1[k], exp_s2[k]));
      end
`endif
      if (ready === 1'b1 && ready_edge == 0) ready_edge = n;
      if ((n < READY_EDGE && ready !== 1'b0) || (n >= READY_EDGE && ready !== 1'b1))
        fail(K_READY, $sformatf("edge %0d: ready = %b", n, ready));
    end
  end

  // code moves every cycle, away from the rising edges: random until ready, then counting
  // up through all 256 codes
  always @(posedge clk) begin
    #20;
    if (running && n >= READY_EDGE) code <= code + 8'd1;
    else code <= 8'($urandom);
  end

  // reset tasks
  // Pull rst_n low at a given offset from a rising edge, check that everything clears at
  // once, then release it mid-way through a low clock phase (never on an edge).
  task automatic pulse_reset(input int offset_ns);
    @(posedge clk);
    #(offset_ns);
    rst_n = 1'b0;
    #(SETTLE);
    if (ready !== 1'b0 || cmp_en !== 1'b0 || sub !== '0 || route !== '0)
      fail(K_RESET, $sformatf("rst_n low: ready %b cmp_en %b sub %b route %h", ready, cmp_en, sub, route));
    running = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #25;
    n = 0;
    ready_edge = 0;
    running = 1'b1;
    rst_n = 1'b1;
  endtask

  // main
  int fd, sets, got, mid_offset, trial;
  string path;
  initial begin
    failures = 0;
`ifdef GL
    $display("TB gate level: the sar checks through hierarchy (s1, 15 d) are skipped; sar checks the trials on sub");
`endif
`ifdef NO_GCLK
    $display("TB gate check left out: no gated clock net to probe");
`endif
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("TB error: no +vectors=FILE");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("TB error: cannot open %s", path);
      $finish;
    end
    got = $fscanf(fd, "%d", sets);
    for (set_no = 0; set_no < sets; set_no++) begin
      got = $fscanf(fd, "%d %d %d %d %d", flip, reset_at, ra, rb, off);
      for (int u = 0; u < NU; u++) got = $fscanf(fd, "%d", cur[u]);
      for (int k = 0; k < NMSB; k++) got = $fscanf(fd, "%d", exp_s1[k]);
      for (int k = 0; k < NMSB; k++) got = $fscanf(fd, "%d", exp_s2[k]);
      for (int k = 0; k < NMSB; k++) got = $fscanf(fd, "%d", exp_rank[k]);
      for (int p = 0; p < 2 * NMSB; p++)
        for (int i = 1; i <= 5; i++) begin
          got = $fscanf(fd, "%d", trial);
          exp_trial[p][i] = trial;
        end
      if (got != 1) begin
        $display("TB error: vector file ends early at set %0d", set_no);
        $finish;
      end
      for (int kind = 0; kind < NK; kind++) failed[kind] = 1'b0;

      // Reset in operation (the previous set's), at a phase that moves from set to set.
      pulse_reset(5 + (set_no * 37) % 90);
      if (reset_at > 0) begin
        // once more, during calibration: the logic must start over
        repeat (reset_at) @(posedge clk);
        mid_offset = (set_no * 53) % 90 + 5;
        pulse_reset(mid_offset);
      end

      // Calibration, then every code once (the monitor checks each edge).
      wait (n == READY_MAX + 2);
      if (ready_edge != READY_EDGE)
        fail(K_READY, $sformatf("ready rose on edge %0d, expected %0d (limit %0d)", ready_edge, READY_EDGE, READY_MAX));
      repeat (256) @(posedge clk);
      #(SETTLE + 4);                        // the monitor's last check
      running = 1'b0;                       // the logic keeps running: the next set's
                                            // rst_n pulse comes in operation
      for (int kind = 0; kind < NK; kind++) failures += failed[kind];
    end
    $display("TB wrong decisions = %0d", flips);
    $display("TB sets = %0d", set_no);
    $display("TB failures = %0d", failures);
    $finish;
  end

endmodule
