// Phase-to-switch decode of the piecewise-linear sine DAC, two clocks from phase to controls.
module rivane_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  phase,
  output logic [38:0] controls  // u1..u14, b5..b0, v0_3..v5_3, anc; 1 steers the cell to OUTP
);

`include "rivane_table.svh"

  logic [9:0]  phase_q;
  logic [7:0]  folded;
  logic [3:0]  segment, residue;
  logic [9:0]  offset;
  logic [5:0]  gain;
  logic [13:0] unary;
  logic [17:0] products;
  logic [38:0] positive;

  // PHASE REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase_q <= 10'd0;
    else        phase_q <= phase;

  // FOLD AND TABLE
  assign folded  = phase_q[8] ? ~phase_q[7:0] : phase_q[7:0];
  assign segment = folded[7:4];
  assign residue = folded[3:0];
  assign {offset, gain} = segment_entry(segment);

  // THERMOMETER
  for (genvar j = 0; j < 14; j++) begin : g_unary
    assign unary[13 - j] = offset[9:6] > j;
  end

  // PARTIAL PRODUCTS
  // A cell leaves OUTP when its gain bit is set and its residue bit is clear.
  assign products = {
    ~(gain[0] & ~residue[3]),
    ~(gain[1] & ~residue[2]), ~(gain[1] & ~residue[3]),
    ~(gain[2] & ~residue[1]), ~(gain[2] & ~residue[2]), ~(gain[2] & ~residue[3]),
    ~(gain[3] & ~residue[0]), ~(gain[3] & ~residue[1]), ~(gain[3] & ~residue[2]), ~(gain[3] & ~residue[3]),
    ~(gain[4] & ~residue[0]), ~(gain[4] & ~residue[1]), ~(gain[4] & ~residue[2]), ~(gain[4] & ~residue[3]),
    ~(gain[5] & ~residue[0]), ~(gain[5] & ~residue[1]), ~(gain[5] & ~residue[2]), ~(gain[5] & ~residue[3])
  };

  assign positive = {unary, offset[5:0], products, 1'b1};

  // SIGN AND OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) controls <= RESET_CONTROLS;
    else        controls <= phase_q[9] ? ~positive : positive;

endmodule
