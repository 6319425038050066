// Filter control reference model
`timescale 1ns / 1ps

module fctl_model #(
    parameter int START_CYCLES = 320,
    parameter int SETTLE_CYCLES = 128,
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

  // Ages saturate here, past both waits.
  localparam int Long = START_CYCLES + SETTLE_CYCLES + 2;

  logic       en_first, en_second, tm_first, tm_second;
  logic [3:0] trim_first, trim_second, trim_before;
  int         enabled_age, steady_age;

  function automatic int older(int age);
    return age >= Long ? Long : age + 1;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    logic       en_next, tm_next;
    logic [3:0] trim_next;
    int         enabled_next, steady_next;

    if (!rst_n) begin
      // hold every stage at the reset outputs
      en_first    <= 1'b0;
      en_second   <= 1'b0;
      tm_first    <= 1'b0;
      tm_second   <= 1'b0;
      trim_first  <= RESET_CODE;
      trim_second <= RESET_CODE;
      trim_before <= RESET_CODE;
      en_o        <= 1'b0;
      tm_o        <= 1'b0;
      trim_o      <= RESET_CODE;
      ready_o     <= 1'b0;
      enabled_age <= 0;
      steady_age  <= Long;
    end else begin
      // take the synchronised samples
      en_next   = en_second;
      tm_next   = tm_second;
      trim_next = trim_second == trim_before ? trim_second : trim_o;

      // Count cycles since enable and since the last change. Ready is a
      // register, so it rises on the clock after an age reaches its wait.
      enabled_next = en_next && en_o ? older(enabled_age) : 0;
      steady_next  = tm_next != tm_o || trim_next != trim_o ? 0 : older(steady_age);

      en_first    <= en_i;
      en_second   <= en_first;
      tm_first    <= tm_i;
      tm_second   <= tm_first;
      trim_first  <= trim_i;
      trim_second <= trim_first;
      trim_before <= trim_second;
      en_o        <= en_next;
      tm_o        <= tm_next;
      trim_o      <= trim_next;
      enabled_age <= enabled_next;
      steady_age  <= steady_next;
      ready_o     <= en_next && enabled_next > START_CYCLES && steady_next > SETTLE_CYCLES;
    end
  end

endmodule
