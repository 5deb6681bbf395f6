// Decode wrapped for ngspice's d_cosim, whose Icarus ports carry at most 32 bits each.
`timescale 1ps/1ps
module rivane_decode_cosim (
  input  logic [11:0] pins,              // clk, rst_n, phase[9:0]
  output logic [19:0] offset_controls,   // u1..u14, b5..b0
  output logic [18:0] vernier_controls   // v0_3..v5_3, anc
);

  rivane_decode decode (
    .clk(pins[11]),
    .rst_n(pins[10]),
    .phase(pins[9:0]),
    .controls({offset_controls, vernier_controls})
  );

endmodule
