// dac8_logic: power-up calibration and order-mapped decoder of dac8.
// Units 0..14 are the MSB units (16 LSB), 15..18 the binary units 8, 4, 2, 1 and 19 the
// spare (never on OUT). Route bits of unit u: {cal, side} = route[2u+1:2u]; cal = 0: side 1
// OUT, 0 DUMP; cal = 1: side 0 CALA, 1 CALB. sub = {sign, magnitude}, sign 1 puts the
// sub-DAC current on CALB, magnitude 0..8 eighths of an LSB. cmp_out = 1: V(CALA) > V(CALB).
// pd = 1: power-down, the outputs cleared and the order kept.

`timescale 1ns / 1ps

module dac8_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [7:0]  code,
    input  logic        cmp_out,
    output logic        ready,
    output logic [39:0] route,
    output logic [4:0]  sub,
    output logic        cmp_en
);

  localparam int NMSB = 15;            // MSB units 0..14
  localparam int REF_WAIT = 64;        // edges of reference wait, synchroniser included
  localparam int WAKE_WAIT = 80;       // edges of wait after power-down, counted alike
  localparam int WAIT_BITS = $clog2((REF_WAIT > WAKE_WAIT ? REF_WAIT : WAKE_WAIT) + 1);
  localparam int SETTLE = 2;           // settle cycles after each configuration
  localparam int READY_DELAY = 4;      // cycles from the apply edge to ready (review R1)

  typedef enum logic [1:0] {
    S_WAIT,                            // reference wait
    S_MEAS,                            // 30 configurations of 8 cycles
    S_ORDER,                           // 15 greedy steps, then the apply edge
    S_RUN                              // decoder
  } state_t;

  // reset: asserted asynchronously, released on a clock edge
  logic rst_meta, rst_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync <= rst_meta;
    end
  end

  // power-down: set asynchronously, released on a clock edge
  logic pd_meta, pd_sync;
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_sync <= pd_meta;
    end
  end

  // Power-down clears the sequencer, the outputs and the route register like a reset, but
  // not the ranks, the kept-order flag or the choice of wait.
  logic run_n;
  assign run_n = rst_sync & ~pd_sync;

  // state
  state_t             state;
  logic [WAIT_BITS-1:0] wait_cnt;      // reference or wake wait
  logic               kept;            // a calibration has reached its apply edge
  logic               cold;            // no wait has ended since rst_n: REF_WAIT, else WAKE_WAIT
  logic [3:0]         unit;            // MSB unit k under measurement
  logic               conf;            // 0: k on CALA, 1: k on CALB
  logic [2:0]         ph;              // cycle within a configuration, 0..7
  logic signed [4:0]  x;               // SAR trial, -8..8
  logic signed [4:0]  s1;              // result of configuration 1
  logic signed [8:0]  d15 [NMSB];      // 15 d_k, d_k = s1 - s2 in -16..16
  logic signed [8:0]  dsum;            // sum of d, -240..240
  logic [3:0]         step;            // greedy position 0..14, 15 = apply
  logic [NMSB-1:0]    used;
  logic [3:0]         rank [NMSB];
  logic signed [10:0] acc;             // S - sum(d), S the running sum of D in the order
  logic [1:0]         rdy_cnt;

  // clamp, SAR step, sub-DAC code, measurement routes
  function automatic logic signed [4:0] clamp8(input logic signed [5:0] v);
    if (v > 6'sd8) return 5'sd8;
    if (v < -6'sd8) return -5'sd8;
    return v[4:0];
  endfunction

  function automatic logic [2:0] sar_step(input logic [2:0] i);
    case (i)
      3'd0:    return 3'd4;
      3'd1:    return 3'd2;
      3'd2:    return 3'd2;            // redundant step
      default: return 3'd1;
    endcase
  endfunction

  function automatic logic [4:0] sub_of(input logic signed [4:0] v);
    if (v > 5'sd0) return {1'b1, v[3:0]};
    if (v < 5'sd0) return {1'b0, 4'(-v)};
    return 5'd0;
  endfunction

  // Measurement routes: k to CALA (c = 0) or CALB (c = 1), binary units and spare opposite.
  function automatic logic [39:0] meas_route(input logic [3:0] k, input logic c);
    logic [39:0] r;
    r = '0;
    for (int u = 0; u < NMSB; u++)
      if (4'(u) == k) r[2*u +: 2] = {1'b1, c};
    for (int u = NMSB; u < 20; u++)
      r[2*u +: 2] = {1'b1, ~c};
    return r;
  endfunction

  // SAR
  // Trial x_0 = 0; after decision i = 0..4, x moves by +-4, 2, 2, 1, 1 (+ when cmp_out = 1),
  // clamped to -8..8; decision 5 gives s = x + 1 if cmp_out else x. The second 2 is the
  // redundant step: a wrong decision 0 or 1 less than 3 eighths from the threshold is
  // recovered.
  logic [2:0]        decision;
  logic signed [5:0] x_wide, x_moved, x_last;
  logic signed [4:0] x_next, s_final;
  always_comb begin
    decision = ph - 3'(SETTLE);
    x_wide   = 6'(x);
    x_moved  = cmp_out ? x_wide + $signed({3'b000, sar_step(decision)})
                       : x_wide - $signed({3'b000, sar_step(decision)});
    x_next   = clamp8(x_moved);
    x_last   = cmp_out ? x_wide + 6'sd1 : x_wide;
    s_final  = clamp8(x_last);
  end

  logic signed [5:0] d_new;
  assign d_new = 6'(s1) - 6'(s_final);

  // greedy selection
  // d_k = s1 - s2 (sixteenths of an LSB), D_k = 15 d_k - sum(d); from the units left, take
  // the j with the smallest |S + D_j| (ties: lowest index), S the running sum.
  // S + D_j = (S - sum(d)) + 15 d_j = acc + 15 d_j, so no candidate subtracts sum(d).
  // Widths: sum(D) = 0, so some unit left has D_j of the sign opposite to S, and the
  // greedy keeps |S| <= max|D_j| <= 15*16 + 240 = 480; acc is within +-720 and
  // acc + 15 d_j within +-960 (11 bits signed).
  logic signed [10:0] cand [NMSB];     // S + D_j
  logic [3:0]         best;
  always_comb begin
    logic [9:0] cost, best_cost;
    logic       found;
    best      = '0;
    best_cost = '0;
    found     = 1'b0;
    for (int j = 0; j < NMSB; j++) begin
      cand[j] = acc + 11'(d15[j]);
      cost    = cand[j][10] ? 10'(-cand[j]) : 10'(cand[j]);
      if (!used[j] && (!found || cost < best_cost)) begin
        found     = 1'b1;
        best      = 4'(j);
        best_cost = cost;
      end
    end
  end

  // decoder: MSB unit j on when rank(j) < code[7:4]; binary from code[3:0]
  logic [39:0] run_route;
  always_comb begin
    run_route = '0;
    for (int j = 0; j < NMSB; j++)
      run_route[2*j] = rank[j] < code[7:4];
    for (int b = 0; b < 4; b++)
      run_route[2*(NMSB + b)] = code[3 - b];
  end

  logic wait_end;
  assign wait_end = wait_cnt == WAIT_BITS'((cold ? REF_WAIT : WAKE_WAIT) - 2);

  // Root clock gate: every register but the two synchronisers is behind it, so with the
  // synchronised pd high and clk running only they and this gate's latch toggle. cclk rises
  // again on the third edge after pd falls, one edge after run_n is released.
  logic cclk;
  dac8_clkgate u_rootgate (
      .clk (clk),
      .en  (!pd_sync),
      .gclk(cclk)
  );

  // clock gate
  // Enable = !ready. ready is a gated register too: it is set on edge 325, while the enable
  // is still on (ready was 0 until then), and holds from then on. ready rises only in S_RUN,
  // where the sequencer's one remaining task was to set it: with ready = 1 no gated
  // register would change again. rst_n low clears ready asynchronously (every gated register
  // resets without a clock), so the enable is on again at once, and the latch passes it in
  // the next low phase of clk: gclk runs from the next rising edge.
  logic gclk;
  dac8_clkgate u_clkgate (
      .clk (cclk),
      .en  (!ready),
      .gclk(gclk)
  );

  // route register: on clk, gated only where it would hold
  // route_d: the route of the next edge from the sequencer's state, as the timeline says; from
  // the apply edge on the decoder's, so every rising edge after it registers a new code.
  logic [39:0] route_d;
  always_comb begin
    route_d = route;
    case (state)
      S_WAIT:
        if (wait_end) route_d = kept ? run_route : meas_route(4'd0, 1'b0);
      S_MEAS:
        if (ph == 3'd7) begin
          if (!conf) route_d = meas_route(unit, 1'b1);
          else if (unit == 4'(NMSB - 1)) route_d = '0;
          else route_d = meas_route(unit + 4'd1, 1'b0);
        end
      S_ORDER:
        if (step == 4'd15) route_d = run_route;             // the apply edge
      default:
        route_d = run_route;                                // S_RUN
    endcase
  end

  // Its own clock gate: rclk rises only at the edges where route_d differs from route, so
  // with a code held after READY the 40 route registers and their clock branch stand still
  // (they drew about half of the logic's 31 uW at 10 MHz: notes/flow-power-clock-tree.md).
  // At the other edges the register would load the value it holds, so the routes are the
  // same edge by edge; the gate's latch takes route_d while clk is low, so a new code set
  // up before a rising edge reaches the routes on that edge.
  logic rclk;
  dac8_clkgate u_routegate (
      .clk (cclk),
      .en  (route_d != route),
      .gclk(rclk)
  );

  always_ff @(posedge rclk or negedge run_n) begin
    if (!run_n) route <= '0;
    else route <= route_d;
  end

  // sequencer: on gclk
  // Rising edges counted from the release of rst_n:
  //   1..64        reference wait (1 and 2 in the reset synchroniser), every unit on DUMP
  //   65 + 8p      configuration p = 2k + c of MSB unit k (c = 1: loads swapped); +1 and +2
  //                settle, +3 .. +8 register SAR decisions 0..5
  //   305          s2 of unit 14; every unit on DUMP
  //   306..320     greedy order, one position a cycle
  //   321          apply: routes decoded from code through the order, cmp_en = 0
  //   325          ready
  // Counted from the release of pd, the same wait (WAKE_WAIT once a wait has ended since
  // rst_n), then with the order kept the apply edge at 81 and ready at 85; without it the
  // calibration above. A pd within the first reference wait is followed by REF_WAIT and a
  // calibration, which weighs currents against each other and so does not need the
  // reference's last 0.1 % that READY with a kept order needs.
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) begin
      state    <= S_WAIT;
      wait_cnt <= '0;
      unit     <= '0;
      conf     <= 1'b0;
      ph       <= '0;
      x        <= '0;
      s1       <= '0;
      dsum     <= '0;
      step     <= '0;
      used     <= '0;
      acc      <= '0;
      rdy_cnt  <= '0;
      ready    <= 1'b0;
      sub      <= '0;
      cmp_en   <= 1'b0;
      for (int j = 0; j < NMSB; j++) d15[j] <= '0;
    end else begin
      case (state)
        S_WAIT: begin
          wait_cnt <= wait_cnt + 1'b1;
          if (wait_end && kept) begin                  // the apply edge, order kept
            state   <= S_RUN;
            sub     <= '0;
            cmp_en  <= 1'b0;
            rdy_cnt <= '0;
          end else if (wait_end) begin
            state  <= S_MEAS;
            unit   <= '0;
            conf   <= 1'b0;
            ph     <= '0;
            x      <= '0;
            sub    <= '0;
            cmp_en <= 1'b1;
          end
        end

        S_MEAS: begin
          ph <= ph + 3'd1;
          if (ph == 3'd7) begin                       // decision 5: the result
            x   <= '0;
            sub <= '0;
            if (!conf) begin
              s1    <= s_final;
              conf  <= 1'b1;
            end else begin
              d15[unit] <= 9'(d_new) * 9'sd15;
              dsum    <= dsum + 9'(d_new);
              conf    <= 1'b0;
              if (unit == 4'(NMSB - 1)) begin
                state   <= S_ORDER;
                step    <= '0;
                used    <= '0;
                acc     <= -(11'(dsum) + 11'(d_new));   // S = 0
              end else begin
                unit    <= unit + 4'd1;
              end
            end
          end else if (ph >= 3'(SETTLE)) begin         // decisions 0..4: next trial
            x   <= x_next;
            sub <= sub_of(x_next);
          end
        end

        S_ORDER: begin
          if (step != 4'd15) begin                     // position `step` of the order
            used[best]  <= 1'b1;
            acc         <= cand[best] - 11'(dsum);   // S + D_best - sum(d)
            step        <= step + 4'd1;
          end else begin                               // the apply edge
            state   <= S_RUN;
            sub     <= '0;
            cmp_en  <= 1'b0;
            rdy_cnt <= '0;
          end
        end

        default: begin                                 // S_RUN
          if (!ready) begin
            rdy_cnt <= rdy_cnt + 2'd1;
            if (rdy_cnt == 2'(READY_DELAY - 1)) ready <= 1'b1;
          end
        end
      endcase
    end
  end

  // order and wait choice: kept through power-down, cleared by rst_n alone
  always_ff @(posedge gclk or negedge rst_sync) begin
    if (!rst_sync) begin
      cold <= 1'b1;
      for (int j = 0; j < NMSB; j++) rank[j] <= '0;
    end else begin
      if (state == S_WAIT && wait_end) cold <= 1'b0;
      if (state == S_ORDER && step != 4'd15) rank[best] <= step;
    end
  end

  // Kept-order flag, set on the apply edge of a calibration. A calibration runs only with
  // the flag clear, so a power-down during one leaves it clear. The reset must stay
  // asynchronous: the clock is gated during power-down, and an rst_n pulse there must
  // still clear it.
  always_ff @(posedge gclk or negedge rst_sync) begin
    if (!rst_sync) kept <= 1'b0;
    else if (state == S_ORDER && step == 4'd15) kept <= 1'b1;
  end

endmodule
