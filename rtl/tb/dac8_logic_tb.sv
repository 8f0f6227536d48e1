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
//             to edge 325 (so again after each rst_n pulse in operation), from the third edge
//             after the release of pd up to the ready edge, and on none after it, while route
//             still takes a new code every edge (decode). It reads dut.gclk
//             on the RTL; at gate level the GCLK net of the kit's clock gate cell, which
//             tools/logic_sim.py finds in the netlist and names in an include file (define
//             GCLK_PROBE_FILE); with NO_GCLK defined (a netlist without that cell) the bench
//             leaves it out and says so, and tools/logic_sim.py counts that as a failure.
//   pd        pd high clears ready, cmp_en, sub and every route at once (within SETTLE ns),
//             with clk running or stopped, and they stay cleared at every edge (or, with
//             clk stopped, every 100 ns) until pd falls
//   pdgate    the gated clock does not rise from pd rising until two edges after pd falls
//             (the synchroniser), clk running or stopped
//   wake      after pd falls with a completed calibration kept: every unit on DUMP, sub 0
//             and cmp_en 0 through the wait, the routes decoded from the code through the
//             reference order from the apply edge (WAKE_WAIT + 1) on, ready exactly four
//             edges after it; otherwise the full calibration above, counted from the release
// Power-down cases, by set: during the calibration (none, the reference wait, a SAR
// configuration, the greedy order, between the apply edge and ready, by set number), then
// after ready and the 256 codes one of: pd with clk running; pd with clk stopped (low or
// high; released before or after clk restarts); rst_n during pd (released before or after
// pd), followed by a full calibration; pd toggling faster than the wait, some pulses shorter
// than a clock period. Each ends with the wake (or calibration) and 64 codes.
// Define GL for a gate-level netlist: the checks through hierarchy (sar's s1 and 15 d) are
// skipped there, and the bench prints that they are.
// Prints "TB wrong decisions = N", "TB sets = N" and "TB failures = N"; details of each
// failed check above them.

`timescale 1ns / 1ps

module dac8_logic_tb;

  localparam int NMSB = 15;
  localparam int NU = 20;
  localparam int T = 100;                  // 10 MHz
  localparam int REF_WAIT = 64;            // as rtl/dac8_logic.sv
  localparam int WAKE_WAIT = 80;
  localparam int M = REF_WAIT + 1;         // first configuration edge after rst_n
  localparam int APPLY = M + 240 + 16;     // 321
  localparam int READY_EDGE = APPLY + 4;   // 325
  localparam int READY_MAX = 328;
  localparam int WAKE_CODES = 64;          // codes checked after each power-down case
  localparam longint NEAR = 22 * 1000;     // 2.75 eighths of an LSB (loads about 1000)

  localparam int K_TIMELINE = 0, K_SAR = 1, K_PREREADY = 2, K_DECODE = 3, K_READY = 4, K_RESET = 5;
  localparam int K_GATE = 6, K_PD = 7, K_PDGATE = 8, K_WAKE = 9;
  localparam int NK = 10;
  string kname [NK] = '{"timeline", "sar", "preready", "decode", "ready", "reset", "gate",
                        "pd", "pdgate", "wake"};
`ifdef GL
  localparam int SETTLE = 5;               // ns after an edge: unit-delay flip-flops, 1 ns each
`else
  localparam int SETTLE = 1;
`endif

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic [7:0]  code = 8'h00;
  logic        cmp_out = 1'b0;
  wire         ready, cmp_en;
  wire  [39:0] route;
  wire  [4:0]  sub;

  dac8_logic dut (
      .clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .cmp_out(cmp_out),
      .ready(ready), .route(route), .sub(sub), .cmp_en(cmp_en)
  );

  // rising edges at 50, 150, ...; stopped at clk_stop_level while clk_run is 0
  bit clk_run = 1'b1, clk_stop_level = 1'b0;
  always #(T / 2) clk = clk_run ? ~clk : clk_stop_level;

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
  int n = 0;                               // rising edges since the release of rst_n or pd
  int flips = 0;                           // wrong decisions made
  bit running = 1'b0;

  // the timeline from the last release, as the logic should follow it
  bit kept = 1'b0;                         // a calibration has passed its apply edge
  bit cold = 1'b1;                         // no wait has ended since rst_n
  bit wake = 1'b0;                         // this timeline applies the kept order
  int wait_len = REF_WAIT;
  int m_cfg = M, apply_at = APPLY, ready_at = READY_EDGE;
  int first_gated = 1;                     // first edge of the gated clock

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
    if (running && !wake && n >= m_cfg && n < m_cfg + 240) begin
      ph = (n - m_cfg) % 8;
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
  int pd_rises;                            // gated clock rises when pd rose
  bit in_pd = 1'b0;
  always @(posedge clk) begin
    logic [7:0] c;
    logic [39:0] want;
    int p, ph, k;
    c = code;                              // the code this edge registers
    if (in_pd) begin
      #(SETTLE);
      if (in_pd && (ready !== 1'b0 || cmp_en !== 1'b0 || sub !== '0 || route !== '0))
        fail(K_PD, $sformatf("edge in pd: ready %b cmp_en %b sub %b route %h", ready, cmp_en, sub, route));
`ifndef NO_GCLK
      if (in_pd && gclk_rises != pd_rises)
        fail(K_PDGATE, $sformatf("the gated clock rose %0d times in pd", gclk_rises - pd_rises));
`endif
    end
    if (running) begin
      n = n + 1;
      #(SETTLE);
`ifndef NO_GCLK
      if (n < first_gated && gclk_rises != rises_low)
        fail(K_PDGATE, $sformatf("edge %0d after pd fell: the gated clock rose %0d times, expected none", n, gclk_rises - rises_low));
      if (n >= first_gated && n <= ready_at && gclk_rises != rises_low + 1)
        fail(K_GATE, $sformatf("edge %0d: the gated clock rose %0d times, expected once", n, gclk_rises - rises_low));
      if (n > ready_at && gclk_rises != rises_low)
        fail(K_GATE, $sformatf("edge %0d: the gated clock rose %0d times after ready, expected none", n, gclk_rises - rises_low));
`endif
      if (n == wait_len + 1) cold = 1'b0;
      if (wake) begin
        if (n < apply_at) begin
          if (route !== '0 || sub !== '0 || cmp_en !== 1'b0)
            fail(K_WAKE, $sformatf("edge %0d: route %h sub %b cmp_en %b in the wake wait", n, route, sub, cmp_en));
        end else begin
          want = decode(c);
          if (route !== want)
            fail(K_WAKE, $sformatf("edge %0d after pd fell: code %h route %h, expected %h", n, c, route, want));
          if (sub !== '0 || cmp_en !== 1'b0)
            fail(K_WAKE, $sformatf("edge %0d: sub %b cmp_en %b after the wake's apply edge", n, sub, cmp_en));
        end
      end else if (n < m_cfg) begin
        if (route !== '0 || sub !== '0 || cmp_en !== 1'b0)
          fail(K_TIMELINE, $sformatf("edge %0d: route %h sub %b cmp_en %b in the reference wait", n, route, sub, cmp_en));
      end else if (n < m_cfg + 240) begin
        p = (n - m_cfg) / 8;
        ph = (n - m_cfg) % 8;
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
      end else if (n < apply_at) begin
        if (route !== '0 || sub !== '0 || cmp_en !== 1'b1)
          fail(K_TIMELINE, $sformatf("edge %0d: route %h sub %b cmp_en %b while ordering", n, route, sub, cmp_en));
      end else begin
        if (n == apply_at) kept = 1'b1;
        want = decode(c);
        if (route !== want)
          fail(n < ready_at ? K_PREREADY : K_DECODE,
               $sformatf("edge %0d: code %h route %h, expected %h", n, c, route, want));
        if (sub !== '0 || cmp_en !== 1'b0)
          fail(K_TIMELINE, $sformatf("edge %0d: sub %b cmp_en %b after the apply edge", n, sub, cmp_en));
      end
`ifndef GL
      if (!wake && n >= m_cfg + 16 && n <= m_cfg + 240 && (n - m_cfg) % 16 == 0) begin
        k = (n - m_cfg) / 16 - 1;
        if (dut.d15[k] !== 9'(15 * (exp_s1[k] - exp_s2[k])))
          fail(K_SAR, $sformatf("unit %0d: 15 d = %0d, reference 15 (%0d - %0d)", k, $signed(dut.d15[k]), exp_s1[k], exp_s2[k]));
      end
`endif
      if (ready === 1'b1 && ready_edge == 0) ready_edge = n;
      if ((n < ready_at && ready !== 1'b0) || (n >= ready_at && ready !== 1'b1))
        fail(wake ? K_WAKE : K_READY, $sformatf("edge %0d: ready = %b", n, ready));
    end
  end

  // code moves every cycle, away from the rising edges: random until ready, then counting
  // up through all 256 codes
  always @(posedge clk) begin
    #20;
    if (running && n >= ready_at) code <= code + 8'd1;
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
    kept = 1'b0;
    cold = 1'b1;
    start(1'b0);
    rst_n = 1'b1;
  endtask

  // a new timeline: the monitor counts edges from here
  task automatic start(input bit after_pd);
    wait_len = cold ? REF_WAIT : WAKE_WAIT;
    wake = kept;
    first_gated = after_pd ? 3 : 1;
    if (wake) begin
      apply_at = wait_len + 1;
    end else begin
      m_cfg = wait_len + 1;
      apply_at = m_cfg + 240 + 16;
    end
    ready_at = apply_at + 4;
    n = 0;
    ready_edge = 0;
    running = 1'b1;
  endtask

  // power-down tasks
  // pd rises away from the edges; everything must clear at once, whatever clk does.
  task automatic pd_rise();
    pd = 1'b1;
    #(SETTLE);
    if (ready !== 1'b0 || cmp_en !== 1'b0 || sub !== '0 || route !== '0)
      fail(K_PD, $sformatf("pd high: ready %b cmp_en %b sub %b route %h", ready, cmp_en, sub, route));
    running = 1'b0;
    pd_rises = gclk_rises;
    in_pd = 1'b1;
  endtask

  task automatic pd_fall();
`ifndef NO_GCLK
    if (gclk_rises != pd_rises)
      fail(K_PDGATE, $sformatf("the gated clock rose %0d times in pd", gclk_rises - pd_rises));
`endif
    in_pd = 1'b0;
    start(1'b1);
    pd = 1'b0;
  endtask

  // pd high from offset_ns after a rising edge, low mid-way through the low phase of clk
  // `cycles` edges later (0: the same period)
  task automatic pulse_pd(input int offset_ns, input int cycles);
    @(posedge clk);
    #(offset_ns);
    pd_rise();
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    #25;
    pd_fall();
  endtask

  // clock stop and restart on the grid of the running clock
  task automatic stop_clock(input bit level);
    if (level) @(posedge clk);
    else @(negedge clk);
    #10;
    clk_stop_level = level;
    clk_run = 1'b0;
  endtask

  task automatic restart_clock();
    while ($time % T != (clk_stop_level ? 60 : 10)) #1;
    clk_run = 1'b1;
  endtask

  // the wake or calibration after the last release, then WAKE_CODES codes
  task automatic finish_wake();
    wait (n == ready_at + 5);
    if (ready_edge != ready_at)
      fail(wake ? K_WAKE : K_READY, $sformatf("ready rose on edge %0d after the release, expected %0d", ready_edge, ready_at));
    repeat (WAKE_CODES) @(posedge clk);
    #(SETTLE + 4);
  endtask

  // pd with clk stopped: held for 2 us, checked every 100 ns
  task automatic pd_clock_stopped(input bit level, input bit release_first);
    stop_clock(level);
    #(37);
    pd_rise();
    repeat (20) begin
      #(T);
      if (ready !== 1'b0 || cmp_en !== 1'b0 || sub !== '0 || route !== '0)
        fail(K_PD, $sformatf("pd high, clk stopped: ready %b cmp_en %b sub %b route %h", ready, cmp_en, sub, route));
`ifndef NO_GCLK
      if (gclk_rises != pd_rises)
        fail(K_PDGATE, $sformatf("clk stopped: the gated clock rose %0d times", gclk_rises - pd_rises));
`endif
    end
    if (release_first) begin
      pd_fall();
      #(3 * T);
      restart_clock();
    end else begin
      restart_clock();
      repeat (5) @(posedge clk);
      @(negedge clk);
      #25;
      pd_fall();
    end
  endtask

  // rst_n pulsed during pd; the later release starts the timeline, a full calibration
  task automatic reset_in_pd(input bit reset_first, input int gap);
    pulse_pd_rise_only((set_no * 41) % 80 + 10);
    repeat (3 + set_no % 5) @(posedge clk);
    #30;
    rst_n = 1'b0;
    #(SETTLE);
    if (ready !== 1'b0 || cmp_en !== 1'b0 || sub !== '0 || route !== '0)
      fail(K_RESET, $sformatf("rst_n low in pd: ready %b cmp_en %b sub %b route %h", ready, cmp_en, sub, route));
    kept = 1'b0;
    cold = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #25;
    if (reset_first) begin
      rst_n = 1'b1;
      repeat (gap) @(posedge clk);
      @(negedge clk);
      #25;
      pd_fall();
    end else begin
`ifndef NO_GCLK
      if (gclk_rises != pd_rises)
        fail(K_PDGATE, $sformatf("the gated clock rose %0d times in pd", gclk_rises - pd_rises));
`endif
      in_pd = 1'b0;
      pd = 1'b0;
      repeat (gap) @(posedge clk);
      @(negedge clk);
      #25;
      start(1'b0);
      rst_n = 1'b1;
    end
  endtask

  task automatic pulse_pd_rise_only(input int offset_ns);
    @(posedge clk);
    #(offset_ns);
    pd_rise();
  endtask

  // pd pulses, each released well within the wait, then the last one
  task automatic pd_toggling();
    int pulses;
    pulses = 3 + set_no % 3;
    for (int i = 0; i < pulses; i++) begin
      if ((i + set_no) % 2) pulse_pd(10 + (set_no * 13 + i * 7) % 30, 0);   // under a period
      else pulse_pd(10 + (set_no * 17 + i) % 80, 1 + (set_no + i) % 6);
      wait (n == 1 + (set_no * 11 + i * 19) % (WAKE_WAIT - 2));
    end
    pulse_pd(10 + (set_no * 19) % 80, 1 + set_no % 4);
  endtask

  // main
  int fd, sets, got, mid_offset, trial, pd_case, pd_edge;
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

      // Power-down during the calibration, at a phase that moves from set to set.
      pd_case = set_no % 5;
      if (pd_case > 0) begin
        case (pd_case)
          1: pd_edge = 1 + (set_no * 7) % wait_len;                // reference wait
          2: pd_edge = m_cfg + (set_no * 29) % 240;                // a SAR configuration
          3: pd_edge = apply_at - 16 + (set_no * 3) % 16;          // greedy order
          default: pd_edge = apply_at + set_no % 4;                // apply edge to ready
        endcase
        wait (n == pd_edge);
        #(10 + (set_no * 23) % 80);
        pd_rise();
        repeat (1 + set_no % 9) @(posedge clk);
        @(negedge clk);
        #25;
        pd_fall();
      end

      // Calibration, then every code once (the monitor checks each edge).
      wait (n == ready_at + READY_MAX + 2 - READY_EDGE);
      if (ready_edge != ready_at)
        fail(wake ? K_WAKE : K_READY, $sformatf("ready rose on edge %0d, expected %0d (limit %0d)", ready_edge, ready_at, ready_at + READY_MAX - READY_EDGE));
      repeat (256) @(posedge clk);
      #(SETTLE + 4);                        // the monitor's last check

      // Power-down after ready.
      case (set_no % 4)
        0: pulse_pd(10 + (set_no * 31) % 80, 1 + (set_no * 7) % 150);
        1: pd_clock_stopped(set_no % 8 >= 4, set_no % 8 < 2 || set_no % 8 >= 6);
        2: reset_in_pd(set_no % 8 < 4, 3 + set_no % 7);
        default: pd_toggling();
      endcase
      finish_wake();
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
