// Activity bench of the synthesised decode for its power: the tone into the gate netlist beside the RTL.
// The netlist's module is compiled as rivane_decode_gates, a renamed copy, so both can be instantiated.
// Plusargs: +vcd=<file> (default build/power/tone.vcd), +period_ps=<clock period> (default 5000),
// +hold_phase=<word> holds the phase word at that value after reset instead of stepping the tone.
`timescale 1ps/1ps
module rivane_decode_power_tb;

  localparam int FTW = 56;
  localparam int RESET_CYCLES = 2;
  localparam int FIRST_PHASE_CYCLE = 3;  // the phase word steps from this clock's rising edge on
  localparam int SETTLE_CYCLES = 16;
  localparam int PATTERN_CYCLES = 128;
  localparam int PATTERNS = 2;
  localparam int DUMP_CYCLE = FIRST_PHASE_CYCLE + SETTLE_CYCLES;
  localparam int END_CYCLE = DUMP_CYCLE + PATTERNS * PATTERN_CYCLES;

  int          period = 5000;
  int          hold_phase = -1;
  string       vcd = "build/power/tone.vcd";
  logic        clk;
  logic        rst_n;
  logic [9:0]  phase;
  logic [38:0] rtl_controls;
  wire  [38:0] gate_controls;
  int          failures = 0;
  int          unknown = 0;
  int          checks = 0;

  rivane_decode rtl (.clk(clk), .rst_n(rst_n), .phase(phase), .controls(rtl_controls));

  rivane_decode_gates gates (
    .clk(clk), .rst_n(rst_n),
    .\phase[0] (phase[0]), .\phase[1] (phase[1]), .\phase[2] (phase[2]), .\phase[3] (phase[3]),
    .\phase[4] (phase[4]), .\phase[5] (phase[5]), .\phase[6] (phase[6]), .\phase[7] (phase[7]),
    .\phase[8] (phase[8]), .\phase[9] (phase[9]),
    .\controls[0] (gate_controls[0]), .\controls[1] (gate_controls[1]), .\controls[2] (gate_controls[2]),
    .\controls[3] (gate_controls[3]), .\controls[4] (gate_controls[4]), .\controls[5] (gate_controls[5]),
    .\controls[6] (gate_controls[6]), .\controls[7] (gate_controls[7]), .\controls[8] (gate_controls[8]),
    .\controls[9] (gate_controls[9]), .\controls[10] (gate_controls[10]), .\controls[11] (gate_controls[11]),
    .\controls[12] (gate_controls[12]), .\controls[13] (gate_controls[13]), .\controls[14] (gate_controls[14]),
    .\controls[15] (gate_controls[15]), .\controls[16] (gate_controls[16]), .\controls[17] (gate_controls[17]),
    .\controls[18] (gate_controls[18]), .\controls[19] (gate_controls[19]), .\controls[20] (gate_controls[20]),
    .\controls[21] (gate_controls[21]), .\controls[22] (gate_controls[22]), .\controls[23] (gate_controls[23]),
    .\controls[24] (gate_controls[24]), .\controls[25] (gate_controls[25]), .\controls[26] (gate_controls[26]),
    .\controls[27] (gate_controls[27]), .\controls[28] (gate_controls[28]), .\controls[29] (gate_controls[29]),
    .\controls[30] (gate_controls[30]), .\controls[31] (gate_controls[31]), .\controls[32] (gate_controls[32]),
    .\controls[33] (gate_controls[33]), .\controls[34] (gate_controls[34]), .\controls[35] (gate_controls[35]),
    .\controls[36] (gate_controls[36]), .\controls[37] (gate_controls[37]), .\controls[38] (gate_controls[38])
  );

  // Phase word sampled at the rising edge of this clock, as in tools/stimulus.py.
  function automatic logic [9:0] phase_at(input int cycle);
    if (cycle < FIRST_PHASE_CYCLE) return 10'd0;
    if (hold_phase >= 0) return 10'(hold_phase);
    return 10'((FTW * (cycle - FIRST_PHASE_CYCLE)) % 1024);
  endfunction

  // EQUIVALENCE
  // Sampled at the falling edge, half a period after the flops have launched.
  task automatic check(input int cycle);
    checks++;
    if ($isunknown(gate_controls)) unknown++;
    if (gate_controls !== rtl_controls) begin
      failures++;
      if (failures <= 10)
        $display("cycle %0d: gate controls %h, RTL controls %h", cycle, gate_controls, rtl_controls);
    end
  endtask

  initial begin
    void'($value$plusargs("vcd=%s", vcd));
    void'($value$plusargs("period_ps=%d", period));
    void'($value$plusargs("hold_phase=%d", hold_phase));
    if (period < 4 || period % 4 != 0) $fatal(1, "period_ps must be a positive multiple of 4");
    if (hold_phase > 1023) $fatal(1, "hold_phase must be a 10-bit word");

    // Rising edges at cycle * period; inputs change on the falling edge ahead of the edge that samples them.
    clk = 1'b1;
    rst_n = 1'b0;
    phase = phase_at(0);
    for (int cycle = 0; cycle < END_CYCLE; cycle++) begin
      if (cycle == DUMP_CYCLE) begin
        // Dump from a quiet quarter period after the rising edge, so the window holds whole clocks.
        #(period / 4);
        $dumpfile(vcd);
        $dumpvars(0, gates);
        #(period / 4);
      end else
        #(period / 2);
      clk = 1'b0;
      check(cycle);
      rst_n = cycle + 1 < RESET_CYCLES ? 1'b0 : 1'b1;
      phase = phase_at(cycle + 1);
      #(period / 2);
      clk = 1'b1;
    end
    // The window closes a quarter period after the last rising edge; $finish writes the closing time stamp.
    #(period / 4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $display("window_ps = %0d", PATTERNS * PATTERN_CYCLES * period);
    if (failures != 0 || unknown != 0) $fatal(1, "gate netlist differs from the RTL");
    $finish;
  end

endmodule
