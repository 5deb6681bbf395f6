// Self-checking bench of the decode against the table model's control words, with a reset test.
`timescale 1ps/1ps
module rivane_decode_tb;

  localparam int PERIOD = 5000;
  localparam int RANDOM_PHASES = 4096;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [9:0]  phase;
  logic [38:0] controls;
  logic [38:0] expected [1024];
  logic [9:0]  applied [$];
  int          failures = 0;
  int          unknown = 0;
  int          checks = 0;
  int          seed = 20261222;
  string       vectors;

  rivane_decode dut (.clk(clk), .rst_n(rst_n), .phase(phase), .controls(controls));

  always #(PERIOD / 2) clk = ~clk;

  // RESET TEST
  // Inputs unknown and reset asserted: every output must be known and at the phase-0 code.
  task automatic reset_test();
    phase = 'x;
    rst_n = 1'b0;
    #(PERIOD / 4);
    repeat (3) @(negedge clk);
    for (int bit_index = 0; bit_index < 39; bit_index++)
      if (controls[bit_index] !== 1'b0 && controls[bit_index] !== 1'b1) unknown++;
    if (controls !== expected[0]) begin
      $display("reset: controls %h, expected %h", controls, expected[0]);
      failures++;
    end
  endtask

  task automatic apply(input logic [9:0] word);
    @(negedge clk);
    phase = word;
    applied.push_back(word);
    if (applied.size() > 2) check(applied.pop_front());
  endtask

  task automatic check(input logic [9:0] word);
    checks++;
    if (controls !== expected[word]) begin
      failures++;
      if (failures <= 10) $display("phase %0d: controls %h, expected %h", word, controls, expected[word]);
    end
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", vectors)) $fatal(1, "no +vectors= file");
    $readmemh(vectors, expected);
    for (int n = 0; n < 1024; n++)
      if ($isunknown(expected[n])) $fatal(1, "vector file incomplete at phase %0d", n);

    reset_test();

    // FUNCTIONAL RUN
    @(negedge clk);
    rst_n = 1'b1;
    phase = 10'd0;
    @(negedge clk);
    for (int n = 0; n < 1024; n++) apply(n[9:0]);
    for (int n = 0; n < RANDOM_PHASES; n++) apply(10'($urandom(seed) % 1024));
    for (int n = 0; n < 1024; n += 56) apply(n[9:0]);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
