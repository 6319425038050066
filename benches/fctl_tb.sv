// Filter control testbench against the reference model
`timescale 1ns / 1ps

module fctl_tb;

  localparam real Period = 62.5;
  localparam int RandomSteps = 3000;
  // stop a stalled run, far past the stimulus
  localparam int WatchdogCycles = 2_000_000;
  localparam int Shown = 12;
  localparam int StartCycles = 320;
  localparam int SettleCycles = 128;
  // wait a little past start-up and settling
  localparam int StartWait = 340;
  localparam int SettleWait = 150;

  typedef enum int {
    Reset, ResetTrim, Start, EnStartup, EnDrop, TrimClean, TrimSkew, TrimGlitch,
    TmChange, TmStartup, DoubleChange, Disabled, ResetMid, Random, Cases
  } case_t;

  function automatic string case_name(case_t index);
    case (index)
      Reset:        return "reset";
      ResetTrim:    return "reset_trim";
      Start:        return "start";
      EnStartup:    return "en_startup";
      EnDrop:       return "en_drop";
      TrimClean:    return "trim_clean";
      TrimSkew:     return "trim_skew";
      TrimGlitch:   return "trim_glitch";
      TmChange:     return "tm_change";
      TmStartup:    return "tm_startup";
      DoubleChange: return "double_change";
      Disabled:     return "disabled";
      ResetMid:     return "reset_mid";
      Random:       return "random";
      default:      return "none";
    endcase
  endfunction

  logic       clk = 1'b0;
  logic       rst_n, en_i, tm_i;
  logic [3:0] trim_i;

  logic       dut_en, dut_tm, dut_ready;
  logic [3:0] dut_trim;
  logic       model_en, model_tm, model_ready;
  logic [3:0] model_trim;

  fctl dut (
      .clk, .rst_n, .en_i, .tm_i, .trim_i,
      .en_o(dut_en), .tm_o(dut_tm), .trim_o(dut_trim), .ready_o(dut_ready)
  );

  fctl_model model (
      .clk, .rst_n, .en_i, .tm_i, .trim_i,
      .en_o(model_en), .tm_o(model_tm), .trim_o(model_trim), .ready_o(model_ready)
  );

  case_t  phase = Reset;
  int     cycles = 0, failures = 0;
  int     case_cycles[Cases], case_failures[Cases];
  integer seed = 20261222;

  always #(Period / 2) clk = ~clk;

  // compare every output mid-cycle
  always @(negedge clk) begin
    cycles++;
    case_cycles[phase]++;
    if ({dut_en, dut_tm, dut_trim, dut_ready} !== {model_en, model_tm, model_trim, model_ready}) begin
      failures++;
      case_failures[phase]++;
      if (failures <= Shown)
        $display("mismatch at cycle %0d in %s: fctl en %b tm %b trim %0d ready %b, model en %b tm %b trim %0d ready %b",
                 cycles, case_name(phase), dut_en, dut_tm, dut_trim, dut_ready,
                 model_en, model_tm, model_trim, model_ready);
    end
  end

  initial begin
    #(WatchdogCycles * Period);
    $fatal(1, "fctl_tb: stimulus still running after %0d cycles", WatchdogCycles);
  end

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // Inputs move 5 to 25 ns after a rising edge, clear of both clock edges, so
  // that neither the sampling nor the comparison races them.
  task automatic advance(int count);
    repeat (count) @(posedge clk);
    #(5 + draw(20));
  endtask

  task automatic wait_ready();
    advance(StartWait);
  endtask

  // drop enable for one to three clocks, then run on
  task automatic restart(int clocks);
    for (int low = 1; low <= 3; low++) begin
      en_i = 1'b0;
      advance(low);
      en_i = 1'b1;
      advance(clocks);
    end
  endtask

  task automatic new_code(int hold);
    trim_i = 4'(draw(16));
    advance(hold);
  endtask

  task automatic tm_toggle(int hold);
    tm_i = ~tm_i;
    advance(hold);
  endtask

  task automatic reset_pulse(int length);
    rst_n = 1'b0;
    advance(length);
    rst_n = 1'b1;
  endtask

  // change the trim pins, some bits a clock or two late
  task automatic trim_skewed(logic [3:0] code, logic [3:0] late, int lag);
    trim_i = (trim_i & late) | (code & ~late);
    advance(lag);
    trim_i = code;
  endtask

  task automatic trim_pulse(logic [3:0] code, int length);
    logic [3:0] held;
    held   = trim_i;
    trim_i = code;
    advance(length);
    trim_i = held;
  endtask

  task automatic tm_pulse(int length);
    tm_i = ~tm_i;
    advance(length);
    tm_i = ~tm_i;
  endtask

  task automatic random_step();
    int pick, hold;
    pick = draw(100);
    if (pick < 3) reset_pulse(1 + draw(3));
    else if (pick < 15) en_i = ~en_i;
    else if (pick < 28) tm_i = ~tm_i;
    else if (pick < 36) tm_pulse(1 + draw(2));
    else if (pick < 48) trim_pulse(4'(draw(16)), 1 + draw(2));
    else if (pick < 58) trim_skewed(4'(draw(16)), 4'(draw(16)), 1 + draw(2));
    else trim_i = 4'(draw(16));

    // hold mostly long enough for ready, sometimes a clock or two
    pick = draw(4);
    if (pick == 0) hold = 1 + draw(3);
    else if (pick == 1) hold = 4 + draw(SettleWait);
    else hold = SettleWait + draw(StartWait);
    advance(hold);
  endtask

  initial begin
    // reset with the pins moving
    phase  = Reset;
    rst_n  = 1'bx;
    en_i   = 1'b0;
    tm_i   = 1'b0;
    trim_i = 4'd6;
    #2 rst_n = 1'b0;
    repeat (6) begin
      advance(1);
      {en_i, tm_i, trim_i} = 6'(draw(64));
    end
    en_i = 1'b0;
    rst_n = 1'b1;
    advance(10);

    // leave reset with the trim pins at a new code for one clock
    phase = ResetTrim;
    for (int code = 0; code < 16; code++) begin
      rst_n  = 1'b0;
      trim_i = 4'(code);
      advance(3);
      rst_n = 1'b1;
      advance(1);
      trim_i = 4'(code + 5);
      advance(8);
      rst_n = 1'b0;
      advance(2);
      rst_n = 1'b1;
      advance(8);
    end

    // enable and wait for ready
    phase  = Start;
    trim_i = 4'd11;
    en_i   = 1'b1;
    wait_ready();

    // drop enable at points of start-up
    phase = EnStartup;
    restart(5);
    restart(100);
    for (int clocks = StartCycles - 2; clocks <= StartCycles + 2; clocks++) restart(clocks);
    wait_ready();

    // drop enable once ready
    phase = EnDrop;
    for (int low = 1; low <= 5; low++) begin
      en_i = 1'b0;
      advance(low);
      en_i = 1'b1;
      wait_ready();
    end
    en_i = 1'b0;
    advance(20);
    en_i = 1'b1;
    advance(1);
    en_i = 1'b0;
    advance(20);
    en_i = 1'b1;
    wait_ready();

    // hold codes across and within the settling time
    phase = TrimClean;
    new_code(200);
    new_code(200);
    new_code(50);
    for (int hold = SettleCycles - 1; hold <= SettleCycles + 2; hold++) new_code(hold);
    for (int hold = 1; hold <= 3; hold++) new_code(hold);
    new_code(200);
    new_code(200);
    advance(SettleWait);

    // skew the trim bits by whole clocks
    phase = TrimSkew;
    for (int lag = 1; lag <= 3; lag++)
      for (int step = 0; step < 8; step++) begin
        trim_skewed(~trim_i, 4'(draw(16)), lag);
        advance(SettleWait);
      end

    // hold codes for one to three clocks
    phase = TrimGlitch;
    for (int length = 1; length <= 3; length++)
      for (int step = 0; step < 6; step++) begin
        trim_pulse(trim_i ^ 4'(1 + draw(15)), length);
        advance(SettleWait);
      end

    // toggle and pulse test mode
    phase = TmChange;
    for (int step = 0; step < 4; step++) tm_toggle(SettleWait);
    for (int length = 1; length <= 3; length++)
      for (int step = 0; step < 3; step++) begin
        tm_pulse(length);
        advance(SettleWait);
      end
    for (int hold = SettleCycles - 1; hold <= SettleCycles + 1; hold++) tm_toggle(hold);
    tm_toggle(60);
    tm_toggle(1);
    tm_toggle(2);
    advance(SettleWait);

    // change test mode during start-up
    phase = TmStartup;
    for (int at = 180; at <= 200; at++) begin
      en_i = 1'b0;
      advance(2);
      en_i = 1'b1;
      advance(at);
      tm_i = ~tm_i;
      wait_ready();
    end

    // change on neighbouring clocks
    phase = DoubleChange;
    for (int gap = 0; gap <= 3; gap++) begin
      trim_i = trim_i + 4'd3;
      advance(gap);
      tm_i = ~tm_i;
      advance(SettleWait);
      tm_i = ~tm_i;
      advance(gap);
      trim_i = trim_i - 4'd5;
      advance(SettleWait);
    end

    // change the pins while disabled
    phase = Disabled;
    en_i = 1'b0;
    advance(4);
    for (int step = 0; step < 10; step++) begin
      trim_i = 4'(draw(16));
      tm_i   = draw(2);
      advance(1 + draw(40));
    end
    en_i = 1'b1;
    wait_ready();

    // reset while enabled
    phase = ResetMid;
    for (int length = 1; length <= 3; length++) begin
      trim_i = 4'(draw(16));
      tm_i   = draw(2);
      advance(200);
      reset_pulse(length);
      wait_ready();
    end

    // drive random pins
    phase = Random;
    repeat (RandomSteps) random_step();
    advance(StartWait);

    // report each case, then the totals
    for (int index = 0; index < Cases; index++)
      $display("case %s: %0d of %0d cycles differ", case_name(case_t'(index)), case_failures[index],
               case_cycles[index]);
    $display("compared_cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $display("fctl_tb finished");
    $finish;
  end

endmodule
