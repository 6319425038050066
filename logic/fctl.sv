// Filter control
`timescale 1ns / 1ps

module fctl #(
    // bias start-up allowance: 20 us at 16 MHz
    parameter int unsigned START_CYCLES = 320,
    // filter settling after a trim or test-mode change: 8 us at 16 MHz
    parameter int unsigned SETTLE_CYCLES = 128,
    parameter logic [3:0] RESET_CODE = 4'd6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_i,
    input  logic       tm_i,
    input  logic [3:0] trim_i,
    output logic       en_o,
    output logic       tm_o,
    output logic [3:0] trim_o,
    output logic       ready_o
);

  localparam int unsigned CountMax = START_CYCLES > SETTLE_CYCLES ? START_CYCLES : SETTLE_CYCLES;
  localparam int unsigned CountWidth = $clog2(CountMax + 2);

  logic [5:0] meta, sync;
  logic [3:0] trim_prev;
  logic [CountWidth-1:0] count;

  // two-flop synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= {RESET_CODE, 2'b00};
      sync <= {RESET_CODE, 2'b00};
    end else begin
      meta <= {trim_i, tm_i, en_i};
      sync <= meta;
    end
  end

  logic       en_s, tm_s;
  logic [3:0] trim_s;
  assign {trim_s, tm_s, en_s} = sync;

  // a new trim code is taken only when two samples agree, so that bits whose
  // edges lie within one clock period never pass an intermediate code
  logic trim_take;
  assign trim_take = (trim_s == trim_prev) && (trim_s != trim_o);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_prev <= RESET_CODE;
      trim_o    <= RESET_CODE;
      en_o      <= 1'b0;
      tm_o      <= 1'b0;
    end else begin
      trim_prev <= trim_s;
      if (trim_take) trim_o <= trim_s;
      en_o <= en_s;
      tm_o <= tm_s;
    end
  end

  // ready after start-up, and again after each change has settled
  logic start, change;
  assign start  = en_s && !en_o;
  assign change = trim_take || (tm_s != tm_o);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= CountWidth'(START_CYCLES);
      ready_o <= 1'b0;
    end else begin
      if (!en_s || start) count <= CountWidth'(START_CYCLES);
      else if (change && count <= CountWidth'(SETTLE_CYCLES)) count <= CountWidth'(SETTLE_CYCLES);
      else if (count != 0) count <= count - 1'b1;
      ready_o <= en_s && en_o && count == 0 && !change;
    end
  end

endmodule
