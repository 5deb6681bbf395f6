// Tone bench of the real-number model: a phase accumulator at 200 MS/s, one coherent record per increment.
//
// Plusargs: +params=FILE (read by the model), +increments=FILE (one increment a line), +samples=N (clocks a
// record), +settle=M (clocks from the accumulator's reset to the record, at least 5: two decode registers, the
// retiming fall and one period for the last transition of the previous tone), +dump=FILE, +vdda=V (1.2),
// +iref=A (50e-6), +pd_until=NS (PD high from time 0 to this time; 0, the default, keeps PD low).
//
// Dump, one line each:
//   p PERIOD_PS SAMPLES SETTLE     first
//   T_PS V_UV                      every point the model writes: time, OUTP - OUTN in microvolts
//   r INCREMENT T0_PS              a record of SAMPLES clocks starts at T0 (a CLK rise)
//   e T_PS                         the end, after a last point one clock past the last record
`timescale 1ps/1fs
module rivane_dac_tb;

  localparam real PERIOD = 5000.0;  // ps, 200 MS/s
  localparam int  MIN_SETTLE = 5;

  real        VDDA = 1.2, VDDD = 1.2, VSS = 0.0, IREF = 50e-6;
  real        OUTP, OUTN;
  logic       CLK = 1'b1;
  logic       RST_N = 1'b1;
  logic       PD = 1'b0;
  logic [9:0] PHASE = '0;

  rivane_dac dut (.VDDA(VDDA), .VDDD(VDDD), .VSS(VSS), .CLK(CLK), .RST_N(RST_N), .PD(PD), .PHASE(PHASE),
                  .IREF(IREF), .OUTP(OUTP), .OUTN(OUTN));

  always #(PERIOD / 2) CLK = ~CLK;

  int  dump;
  bit  open = 1'b0;

  always @(dut.point)
    if (open) $fwrite(dump, "%.3f %.4f\n", $realtime, (OUTP - OUTN) * 1e6);

  initial begin
    string     path, list;
    int        fd, samples, settle, number, n;
    int        increments [$];
    int        increment;
    real       pd_until;
    realtime   t_rise;
    logic [9:0] acc;
    string     line, word, extra;

    #0 RST_N = 1'b0;  // a falling edge at time 0, in 4-state and 2-state simulators alike: the decode's registers
                      // reset before the first CLK fall
    if (!$value$plusargs("increments=%s", list)) $fatal(1, "rivane_dac_tb: no +increments=FILE");
    if (!$value$plusargs("samples=%d", samples) || samples < 2) $fatal(1, "rivane_dac_tb: +samples=N, N >= 2");
    if (!$value$plusargs("settle=%d", settle) || settle < MIN_SETTLE)
      $fatal(1, "rivane_dac_tb: +settle=M, M >= %0d", MIN_SETTLE);
    if (!$value$plusargs("dump=%s", path)) $fatal(1, "rivane_dac_tb: no +dump=FILE");
    if ($value$plusargs("vdda=%f", VDDA) && !(VDDA > 0.0)) $fatal(1, "rivane_dac_tb: +vdda must be positive");
    if ($value$plusargs("iref=%f", IREF) && !(IREF > 0.0)) $fatal(1, "rivane_dac_tb: +iref must be positive");
    if (!$value$plusargs("pd_until=%f", pd_until)) pd_until = 0.0;
    if (pd_until > 0.0) PD = 1'b1;

    fd = $fopen(list, "r");
    if (fd == 0) $fatal(1, "rivane_dac_tb: cannot open %s", list);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      for (int c = 0; c < line.len(); c++)
        if (line[c] == "|") $fatal(1, "rivane_dac_tb: %s:%0d: not one increment from 1 to 511", list, number);
      word = "";
      if ($sscanf({line, " |"}, "%s", word) != 1 || word == "|") continue;  // blank line
      // the closing word "|" must follow the number: a count that does not hang on how a simulator's
      // $sscanf ends early (as in the model's parameter file)
      extra = "";
      n = $sscanf({line, " |"}, "%d %s", increment, extra);
      if (n != 2 || extra != "|" || increment < 1 || increment > 511)
        $fatal(1, "rivane_dac_tb: %s:%0d: not one increment from 1 to 511", list, number);
      increments.push_back(increment);
    end
    $fclose(fd);
    if (increments.size() == 0) $fatal(1, "rivane_dac_tb: %s holds no increment", list);

    dump = $fopen(path, "w");
    if (dump == 0) $fatal(1, "rivane_dac_tb: cannot write %s", path);
    $fwrite(dump, "p %.3f %0d %0d\n", PERIOD, samples, settle);
    open = 1'b1;

    // reset through the first falls, released between edges
    repeat (2) @(negedge CLK);
    #(PERIOD / 4) RST_N = 1'b1;
    if (pd_until > 0.0) begin
      if (pd_until * 1e3 > $realtime) #(pd_until * 1e3 - $realtime);
      PD = 1'b0;
    end

    foreach (increments[i]) begin
      increment = increments[i];
      acc = '0;
      repeat (settle) begin
        @(posedge CLK);
        t_rise = $realtime;
        #1 PHASE = acc;  // 1 ps after the rise, as a register's output: the decode takes it at the next rise
        acc += increment[9:0];
      end
      $fwrite(dump, "r %0d %.3f\n", increment, t_rise);
      repeat (samples) begin
        @(posedge CLK);
        #1 PHASE = acc;
        acc += increment[9:0];
      end
    end
    @(posedge CLK);
    $fwrite(dump, "%.3f %.4f\n", $realtime, (OUTP - OUTN) * 1e6);
    $fwrite(dump, "e %.3f\n", $realtime);
    $fclose(dump);
    $finish;
  end

endmodule
