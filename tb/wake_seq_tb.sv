`timescale 1ns/1ps

// Self-checking bench of wake_seq against a cycle-level model of its specification, from a fixed seed.
// Outputs are compared 1 ns after every rising clk edge and 50 ps after every change of pd or ready.
// Input changes keep out of the band from 0.1 ns before to 1.1 ns after a rising edge, so that no
// check and no edge share a time step.
module wake_seq_tb;

  localparam real PERIOD = 25.0;              // seqclk, 40 MHz
  localparam int SYNC_EDGES = 2;
  localparam int HOLD_EDGES = 24;
  localparam int SETTLE_EDGES = 16;
  localparam int RESET_FALL = SYNC_EDGES + HOLD_EDGES;        // edges from release to int_rst low
  localparam int VALID_RISE = RESET_FALL + SETTLE_EDGES;      // edges from release to valid high
  localparam int EDGE_PS = 12500;             // first rising edge
  localparam int PERIOD_PS = 25000;
  localparam int QUIET_BEFORE_PS = 100;
  localparam int QUIET_AFTER_PS = 1100;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic ready = 1'b0;
  wire  int_rst;
  wire  valid;

  wake_seq dut (.clk(clk), .pd(pd), .ready(ready), .int_rst(int_rst), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  // Reference model: rising edges seen since the last release, saturating
  int  edges = 0;
  wire released = (pd === 1'b0) && (ready === 1'b1);

  always @(posedge clk) if (released && edges < 1000) edges = edges + 1;
  always @(pd or ready) if (!(pd === 1'b0 && ready === 1'b1)) edges = 0;

  function automatic logic model_int_rst();
    return !released || edges < RESET_FALL;
  endfunction

  function automatic logic model_valid();
    return released && edges >= VALID_RISE;
  endfunction

  int checks = 0;
  int failures = 0;

  task automatic compare(input string where);
    logic want_rst, want_valid;
    want_rst = model_int_rst();
    want_valid = model_valid();
    checks = checks + 1;
    if (int_rst !== want_rst || valid !== want_valid) begin
      failures = failures + 1;
      if (failures <= SHOWN)
        $display("mismatch at %0.3f ns (%s): int_rst %b valid %b, model %b %b, pd %b ready %b, %0d edges",
                 $realtime, where, int_rst, valid, want_rst, want_valid, pd, ready, edges);
    end
  endtask

  always @(posedge clk) begin
    #1.0;
    compare("edge");
  end

  // Stimulus helpers; times in ps
  integer seed = 20261222;

  function automatic int pick(input int low, input int high);
    int span;
    span = high - low + 1;
    return low + ($unsigned($random(seed)) % span);
  endfunction

  function automatic longint now_ps();
    return longint'($realtime * 1000.0 + 0.5);
  endfunction

  // Wait about ps, ending outside the quiet band around a rising edge
  task automatic wait_ps(input longint ps);
    longint target, phase;
    target = now_ps() + ps;
    phase = (target - EDGE_PS) % PERIOD_PS;
    if (phase < 0) phase = phase + PERIOD_PS;
    if (phase < QUIET_AFTER_PS) target = target + (QUIET_AFTER_PS - phase);
    else if (phase > PERIOD_PS - QUIET_BEFORE_PS) target = target + (PERIOD_PS - phase) + QUIET_AFTER_PS;
    #((target - now_ps()) / 1000.0);
  endtask

  // Wait n rising edges, then a phase of ps after the last
  task automatic wait_edges(input int n, input int phase_ps);
    repeat (n) @(posedge clk);
    wait_ps(phase_ps);
  endtask

  task automatic drive(input logic new_pd, input logic new_ready);
    pd = new_pd;
    ready = new_ready;
    #0.05;
    compare("input");
  endtask

  function automatic int phase();
    return pick(QUIET_AFTER_PS, PERIOD_PS - QUIET_BEFORE_PS);
  endfunction

  // One power-down pulse of high_ps, then released for low_edges edges plus a random phase
  task automatic pd_pulse(input longint high_ps, input int low_edges);
    drive(1'b1, ready);
    wait_ps(high_ps);
    drive(1'b0, ready);
    wait_edges(low_edges, phase());
  endtask

  int lengths_short[] = '{200, 500, 1000, 3000, 7000, 12000, 20000, 24500};
  int gaps[] = '{0, 1, 2, 3, 4, 22, 23, 24, 25, 26, 27, 28, 38, 39, 40, 41, 42, 43, 44};

  initial begin
    // Supply ramp: pd low, ready low, then ready rising
    pd = 1'b0;
    ready = 1'b0;
    #0.05;
    compare("start");
    wait_edges(10, phase());
    drive(1'b0, 1'b1);
    wait_edges(60, phase());

    // pd pulses shorter than a clk period, at random phases, after valid
    foreach (lengths_short[i]) begin
      repeat (3) pd_pulse(lengths_short[i], VALID_RISE + pick(1, 6));
    end

    // Released for edge counts around the synchroniser, the 24 and the 40 periods
    foreach (gaps[i]) begin
      repeat (3) pd_pulse(pick(1, 3) * PERIOD_PS + pick(0, PERIOD_PS - 1), gaps[i]);
    end
    pd_pulse(PERIOD_PS, VALID_RISE + 5);

    // pd falling at random phases, each run to valid
    repeat (40) pd_pulse(pick(2, 10) * PERIOD_PS + pick(0, PERIOD_PS - 1), VALID_RISE + pick(1, 4));

    // ready dropping in the hold, short and long
    repeat (30) begin
      drive(1'b1, 1'b1);
      wait_edges(pick(1, 4), phase());
      drive(1'b0, 1'b1);
      wait_edges(pick(3, RESET_FALL + 2), phase());
      drive(1'b0, 1'b0);
      wait_ps(pick(0, 1) ? pick(200, 24000) : pick(1, 20) * PERIOD_PS);
      drive(1'b0, 1'b1);
      wait_edges(VALID_RISE + pick(1, 4), phase());
    end

    // ready dropping after valid, short and long
    repeat (30) begin
      wait_edges(pick(0, 20), phase());
      drive(1'b0, 1'b0);
      wait_ps(pick(0, 1) ? pick(200, 24000) : pick(1, 60) * PERIOD_PS);
      drive(1'b0, 1'b1);
      wait_edges(VALID_RISE + pick(1, 4), phase());
    end

    // pd and ready both low, then ready first or pd first
    repeat (10) begin
      drive(1'b1, 1'b0);
      wait_edges(pick(1, 5), phase());
      if (pick(0, 1)) begin
        drive(1'b0, 1'b0);
        wait_edges(pick(0, 5), phase());
        drive(1'b0, 1'b1);
      end else begin
        drive(1'b1, 1'b1);
        wait_edges(pick(0, 5), phase());
        drive(1'b0, 1'b1);
      end
      wait_edges(VALID_RISE + pick(1, 4), phase());
    end

    // Long power-down
    pd_pulse(500 * PERIOD_PS, VALID_RISE + 10);
    pd_pulse(2000 * PERIOD_PS + 7321, VALID_RISE + 10);

    // Random mix of both inputs
    repeat (400) begin
      case (pick(0, 3))
        0: drive(1'b1, ready);
        1: drive(1'b0, ready);
        2: drive(pd, 1'b0);
        default: drive(pd, 1'b1);
      endcase
      case (pick(0, 2))
        0: wait_ps(pick(200, PERIOD_PS - 1));
        1: wait_edges(gaps[pick(0, gaps.size() - 1)], phase());
        default: wait_edges(pick(0, VALID_RISE + 8), phase());
      endcase
    end
    drive(1'b0, 1'b1);
    wait_edges(VALID_RISE + 4, phase());

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
