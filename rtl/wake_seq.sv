`timescale 1ns/1ps

// The wake-up sequencer holds the integrators in reset after power-down and raises data-valid
// once the loop has had time to settle. It sits in asynchronous reset (int_rst high, valid low) while
// pd is high or the bias is not ready, so a supply ramp cannot start it in an arbitrary state.
// The reset release passes a two-flop synchroniser; int_rst then stays high for 24 more clk periods
// and valid rises 16 periods after int_rst falls.
module wake_seq (
    input  logic clk,
    input  logic pd,
    input  logic ready,
    output logic int_rst,
    output logic valid
);

  localparam int unsigned HOLD = 24;
  localparam int unsigned SETTLE = 16;
  localparam int unsigned DONE = HOLD + SETTLE;

  logic       rst_n;
  logic [1:0] sync;
  logic [5:0] count;
  logic       hold_q;
  logic       valid_q;

  assign rst_n = ready & ~pd;

  // The outputs also follow the reset directly, so they are defined from time zero.
  assign int_rst = hold_q | ~rst_n;
  assign valid   = valid_q & rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      hold_q  <= 1'b1;
      valid_q <= 1'b0;
    end else if (sync[1]) begin
      if (count != DONE[5:0]) count <= count + 6'd1;
      hold_q  <= (count + 6'd1) < HOLD[5:0];
      valid_q <= (count + 6'd1) >= DONE[5:0];
    end
  end

endmodule
