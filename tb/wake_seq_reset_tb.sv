`timescale 1ns/1ps

// Reset test of wake_seq: int_rst and valid must be 0 or 1, never x or z, from time zero.
// Three copies start at time zero with pd high and ready low, pd high and ready high, and pd low
// and ready low (a supply ramp); each is released, runs past valid, and is reset again by pd and
// by ready. Outputs are sampled 1 ns after every rising clk edge and 50 ps after every reset assertion.
module wake_seq_reset_tb;

  localparam real PERIOD = 25.0;
  localparam int COPIES = 3;

  logic             clk = 1'b0;
  logic [COPIES-1:0] pd    = 3'b011;
  logic [COPIES-1:0] ready = 3'b010;
  wire  [COPIES-1:0] int_rst;
  wire  [COPIES-1:0] valid;

  for (genvar i = 0; i < COPIES; i++) begin : copy
    wake_seq dut (.clk(clk), .pd(pd[i]), .ready(ready[i]), .int_rst(int_rst[i]), .valid(valid[i]));
  end

  always #(PERIOD / 2) clk = ~clk;

  int checks = 0;
  int unknowns = 0;

  task automatic sample(input string where);
    for (int i = 0; i < COPIES; i++) begin
      checks = checks + 1;
      if ($isunknown(int_rst[i]) || $isunknown(valid[i])) begin
        unknowns = unknowns + 1;
        if (unknowns <= 20)
          $display("unknown at %0.3f ns (%s): copy %0d int_rst %b valid %b", $realtime, where, i,
                   int_rst[i], valid[i]);
      end
    end
  endtask

  always @(posedge clk) begin
    #1.0;
    sample("edge");
  end

  // Reset assertions 6 ns after a falling clk edge, away from the rising edges
  task automatic assert_reset(input logic [COPIES-1:0] new_pd, input logic [COPIES-1:0] new_ready);
    @(negedge clk);
    #6.0;
    pd = new_pd;
    ready = new_ready;
    #0.05;
    sample("reset");
  endtask

  initial begin
    #0.05;
    sample("time zero");
    repeat (5) @(posedge clk);
    assert_reset(3'b011, 3'b011);        // ready rises under pd
    repeat (3) @(posedge clk);
    assert_reset(3'b000, 3'b111);        // released
    repeat (50) @(posedge clk);
    assert_reset(3'b111, 3'b111);        // pd
    repeat (4) @(posedge clk);
    assert_reset(3'b000, 3'b111);
    repeat (10) @(posedge clk);
    assert_reset(3'b000, 3'b000);        // ready falls in the hold
    repeat (4) @(posedge clk);
    assert_reset(3'b000, 3'b111);
    repeat (50) @(posedge clk);
    assert_reset(3'b000, 3'b000);        // ready falls after valid
    repeat (2) @(posedge clk);
    assert_reset(3'b111, 3'b000);
    repeat (4) @(posedge clk);
    $display("reset checks: %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
