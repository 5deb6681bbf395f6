// Real-number model of the rivane macro: the decode as built, the drivers' retiming on CLK falling, and each
// cell's current, output conductance, timing and switching charge from a parameter file taken at one corner
// and mismatch sample.
//
// EQUATIONS
// Cell k carries I_k (A) to the output its retimed control selects (1: OUTP), or to the other output when its
// weight is given negative (output pair swapped). When its control changes at a CLK fall t_f, on each output s:
//   ramp   the current moves linearly over W_sk = RAMP_k + 2 tau_s, centred at c_sk = t_f + DELAY_k + tau_s;
//   charge Q_ON_k + QV_ON_k d on the output that takes the current, Q_OFF_k + QV_OFF_k d on the one that loses
//          it, d = v_take - v_lose at t_f, drawn as a triangle of current of base W_sk centred at c_sk (peak
//          2 Q / W_sk);
//   conductance G_k and capacitance move to the taking output at c_sk.
// The charge is taken beyond an ideal step at DELAY_k, so a switch that takes its current later into a lower output
// shows as charge: QV_k is the slope of the charge with the outputs' difference at the fall, from the edges of
// each weight at mid-scale and with the held array split 800 / 90 LSB (tools/model_char.py). The outputs' sum
// is fixed by full scale, so their difference is all there is to fit.
// The load's first-order RC at the mean capacitance is folded into the ramp: a ramp centred at c convolved with
// exp(-t/tau)/tau keeps its area and has its centroid at c + tau, so the model centres the ramp at c + tau and
// widens it by 2 tau. This is right to first order in area (the spectrum to first order in f tau); the RC's
// exponential tail itself is not drawn.
//   I_s(t) = a (sum of the ramps and triangles on s),  G_s(t) = a (sum of G_k of the cells on s)
//   a = IREF / iref * w,  w = 1 - exp(-(t_f - t_r) / tau_w),  tau_w = t_wake / ln(1023)
// with t_r the fall of PD and w = 1 when the macro never was powered down; w and IREF are taken at each CLK
// fall. G takes the factor a as well: a source's output conductance follows its current (gds ~ I_D), and with
// a = 0 the outputs sit at VDDA.
// Node s, load R_s to VDDA, conductances linearised at vref (measured from VSS), on the folded ramps:
//   (VDDA - v0_s) / R_s = I_s + G_s (v0_s - VSS - vref)
//   v0_s = VDDA - R_th (I_s + G_s (VDDA - VSS - vref)),  R_th = R_s / (1 + R_s G_s)
// Capacitance. Each output holds C_s = c_fixed_s + sum over the cells of C_ON_k + CV_ON_k u_s where the cell's
// current is on s and C_OFF_k + CV_OFF_k u_s where it is not, u_s = v_s - VSS - vref. C_ON_k is the cell's
// admittance at 100 MHz on the output that has its current, Im(Y) / 2 pi f: its drain junction and gate-drain
// capacitance and, through the on switch, its tail; C_OFF_k the off switch's drain; CV the slopes over
// vref +- 50 mV; c_fixed_s the bench's load and the load resistor's own (tools/model_char.py, AC runs of the
// cells and the load at three output voltages). The ramps carry tau_s = R_s c_mean_s, c_mean_s = tau_s / R_s;
// the rest of C_s moves the node to first order in it:
//   v_s = v0_s - R_th (C_s(u0_s) - c_mean_s) dv0_s/dt
// v0_s is linear between instants, so v_s is too. The rest of the admittance at 100 MHz, its real part (12 uS
// for all 39 cells at tt), is left out: it is under 0.2 % of the load's conductance.
// PD high: every current off, v_s = VDDA, at once.

// EVENTS
// No time step. Every ramp start, centre and end has a fixed offset from its CLK fall, so the offsets are
// sorted once after the parameter file is read. At each fall the process walks the instants of the cells that
// switch: I_s is linear between them and G_s and C_s step only at them, so v_s is linear between instants and
// the points written at each instant describe the waveform exactly; the charges' voltages are taken once a fall. A step of G_s or of a at an instant is
// written as two points at the same time; so is every instant when some capacitance moves (C_s differs from
// c_mean_s at some code), as dv0_s/dt then enters v_s. Every transition must end before the next CLK fall.
//
// PARAMETER FILE (+params=FILE)
//   vref V, iref A, rload_p ohm, rload_n ohm, tau_p s, tau_n s, t_wake s (0: on at the first fall),
//   c_fixed_p F, c_fixed_n F
//   cell NAME WEIGHT CURRENT CONDUCTANCE DELAY RAMP Q_ON Q_OFF C_ON C_OFF CV_ON CV_OFF QV_ON QV_OFF
//                                           39 lines in control order, SI units, WEIGHT in LSB as the decode's,
//                                           negative for a cell with its output pair swapped
//   corner X, seed N, source TEXT   recorded, not used;   # starts a comment
// The model stops ($fatal) on a missing file, an unknown or repeated key, a missing or garbled number, a missing,
// extra or misplaced cell, a weight not the decode's, a non-positive current, iref, load or tau, a negative
// capacitance, a ramp that would start before CLK falls, and at run time on a transition that outlasts the clock
// period.
`timescale 1ps/1fs
module rivane_dac (
  input  real         VDDA,   // V
  input  real         VDDD,   // V; powers the decode and the drivers, which are modelled as ideal logic
  input  real         VSS,    // V
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  input  logic [9:0]  PHASE,
  input  real         IREF,   // A sunk into the pin, 50 uA nominal
  output real         OUTP,   // V
  output real         OUTN    // V
);

  localparam int  CELLS = 39;
  localparam int  ENTRIES = 6 * CELLS;       // start, centre and end on each output
  localparam int  SIDE_P = 0, SIDE_N = 1;
  localparam int  START = 0, CENTRE = 1, END = 2;
  localparam real PS = 1e-12;                // s per time unit
  localparam real LN_1023 = 6.930494765951626; // w reaches 1 - 1/1023 (1 LSB short of full scale) at t_wake

  // DECODE, AS BUILT
  logic [38:0] controls;

  rivane_decode decode (.clk(CLK), .rst_n(RST_N), .phase(PHASE), .controls(controls));

  // SWITCH DRIVERS
  // Master-slave latches retime the controls on CLK falling; the fall count wakes the output process once the
  // retimed word has settled.
  logic [38:0] retimed;
  int unsigned falls;                        // 2-state, from 0

  always_ff @(negedge CLK) begin
    retimed <= controls;
    falls   <= falls + 1;
  end

  // CELL NAMES AND WEIGHTS OF THE CONTROL WORD, MOST SIGNIFICANT FIRST
  // u1..u14 at 64 LSB, b5..b0, the vernier products v<k>_<i> at 2^(k+i-4) LSB for k + i >= 3, anc at 6 LSB.
  // Vernier cell index (20..37) to k * 4 + i, its gain bit k and residue bit i, counted in the decode's order.
  function automatic int vernier_ki(input int index);
    int n, found;
    n = 20;
    found = 0;
    for (int k = 0; k < 6; k++)
      for (int i = 0; i < 4; i++)
        if (k + i >= 3) begin
          if (n == index) found = k * 4 + i;
          n++;
        end
    return found;
  endfunction

  function automatic string cell_name(input int index);
    if (index < 14) return $sformatf("u%0d", index + 1);
    if (index < 20) return $sformatf("b%0d", 19 - index);
    if (index < 38) return $sformatf("v%0d_%0d", vernier_ki(index) / 4, vernier_ki(index) % 4);
    return "anc";
  endfunction

  function automatic real cell_weight(input int index);
    if (index < 14) return 64.0;
    if (index < 20) return 2.0 ** (19 - index);
    if (index < 38) return 2.0 ** (vernier_ki(index) / 4 + vernier_ki(index) % 4 - 4);
    return 6.0;
  endfunction

  // PARAMETERS OF ONE CORNER AND MISMATCH SAMPLE
  real         vref, iref, t_wake;
  real         rload [2];
  real         tau [2];
  real         cell_i [CELLS];       // A
  real         cell_g [CELLS];       // S
  real         cell_delay [CELLS];   // s, CLK falling to the 50 % point of the cell's current
  real         cell_ramp [CELLS];    // s
  real         cell_qon [CELLS];     // C, extra charge drawn from the output that takes the current
  real         cell_qoff [CELLS];    // C, from the output that loses it
  real         cell_con [CELLS];     // F at vref, the cell's drain on the output that has its current
  real         cell_coff [CELLS];    // F at vref, on the other output
  real         cell_cvon [CELLS];    // F/V, the slope of cell_con with the output's voltage
  real         cell_cvoff [CELLS];   // F/V
  real         cell_qv_on [CELLS];   // C/V, Q_ON's slope with the taking output's voltage less the losing one's
  real         cell_qv_off [CELLS];  // C/V, Q_OFF's
  bit          moving_q = 1'b0;      // some charge moves with the outputs' voltages
  real         c_fixed [2];          // F on each output that no cell moves
  real         c_mean [2];           // F, tau_s / rload_s: the capacitance already in the ramps
  bit          moving_c = 1'b0;      // some capacitance differs from c_mean at some code
  bit   [38:0] swapped;              // the cell's output pair is connected the other way
  bit          loaded = 1'b0;

  // keys given once each; the first REQUIRED must be there
  localparam int    KEYS = 11, REQUIRED = 9;
  localparam string CELL_FIELDS =
    "cell NAME WEIGHT CURRENT CONDUCTANCE DELAY RAMP Q_ON Q_OFF C_ON C_OFF CV_ON CV_OFF QV_ON QV_OFF";

  function automatic string key_name(input int j);
    case (j)
      0: return "vref";
      1: return "iref";
      2: return "rload_p";
      3: return "rload_n";
      4: return "tau_p";
      5: return "tau_n";
      6: return "t_wake";
      7: return "c_fixed_p";
      8: return "c_fixed_n";
      9: return "corner";
      default: return "seed";
    endcase
  endfunction

  function automatic bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  // words of a line, between spaces and tabs. A line is read with a closing word "|" added and one %s more than
  // its fields: that %s must read the "|", so a number with text after it is refused, and the count never
  // depends on what a simulator's $sscanf returns when its input ends before its format (Icarus and Verilator
  // differ there)
  function automatic int words(input string s);
    bit in_word;
    words = 0;
    in_word = 1'b0;
    for (int c = 0; c < s.len(); c++)
      if (s[c] == " " || s[c] == 8'd9) in_word = 1'b0;
      else if (!in_word) begin
        in_word = 1'b1;
        words++;
      end
  endfunction

  task automatic read_params();
    string path, line, body, key, name, text, extra;
    int    fd, number, n, cells, seed;
    real   x, weight, current, g, delay, ramp, qon, qoff, con, coff, cvon, cvoff, qvon, qvoff, negative;
    bit    seen [KEYS];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "rivane_dac: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rivane_dac: cannot open parameter file %s", path);
    number = 0;
    cells = 0;
    swapped = '0;
    while ($fgets(line, fd)) begin
      number++;
      body = line;
      for (int c = 0; c < line.len(); c++)
        if (line[c] == "#" || line[c] == 8'd10 || line[c] == 8'd13) begin  // comment, LF, CR
          if (c == 0) body = "";
          else body = line.substr(0, c - 1);
          break;
        end
      key = "";
      if (words(body) == 0) continue;
      void'($sscanf(body, "%s", key));
      for (int j = 0; j < KEYS; j++)
        if (key == key_name(j)) begin
          if (seen[j]) $fatal(1, "rivane_dac: %s:%0d: %s given twice", path, number, key);
          seen[j] = 1'b1;
        end
      extra = "";
      if (key == "cell") begin
        name = "";
        n = words(body) != 15 ? 0 : $sscanf({body, " |"}, "%s %s %f %f %f %f %f %f %f %f %f %f %f %f %f %s", key,
                    name, weight, current, g, delay, ramp, qon, qoff, con, coff, cvon, cvoff, qvon, qvoff, extra);
        if (n != 16 || extra != "|" || !finite(weight) || !finite(current) || !finite(g) || !finite(delay) || !finite(ramp)
            || !finite(qon) || !finite(qoff) || !finite(con) || !finite(coff) || !finite(cvon) || !finite(cvoff)
            || !finite(qvon) || !finite(qvoff))
          $fatal(1, "rivane_dac: %s:%0d: a cell line is %s, got '%s'", path, number, CELL_FIELDS, body);
        if (cells >= CELLS)
          $fatal(1, "rivane_dac: %s:%0d: cell %s beyond the %0d cells", path, number, name, CELLS);
        if (name != cell_name(cells))
          $fatal(1, "rivane_dac: %s:%0d: cell %s where the control word has %s", path, number, name,
                 cell_name(cells));
        if (weight != cell_weight(cells) && weight != -cell_weight(cells))
          $fatal(1, "rivane_dac: %s:%0d: cell %s weight %g, the decode's is %g", path, number, name, weight,
                 cell_weight(cells));
        if (current <= 0.0)
          $fatal(1, "rivane_dac: %s:%0d: cell %s current %g is not positive", path, number, name, current);
        if (ramp < 0.0) $fatal(1, "rivane_dac: %s:%0d: cell %s ramp %g is negative", path, number, name, ramp);
        if (con < 0.0 || coff < 0.0)
          $fatal(1, "rivane_dac: %s:%0d: cell %s capacitance %g / %g is negative", path, number, name, con, coff);
        if (delay < ramp / 2)
          $fatal(1, "rivane_dac: %s:%0d: cell %s ramp starts before CLK falls (delay %g, ramp %g)", path, number,
                 name, delay, ramp);
        if (weight < 0.0) begin
          swapped[CELLS - 1 - cells] = 1'b1;
          $display("rivane_dac: cell %s has its output pair swapped (negative weight)", name);
        end
        cell_i[cells] = current;
        cell_g[cells] = g;
        cell_delay[cells] = delay;
        cell_ramp[cells] = ramp;
        cell_qon[cells] = qon;
        cell_qoff[cells] = qoff;
        cell_con[cells] = con;
        cell_coff[cells] = coff;
        cell_cvon[cells] = cvon;
        cell_cvoff[cells] = cvoff;
        cell_qv_on[cells] = qvon;
        cell_qv_off[cells] = qvoff;
        if (qvon != 0.0 || qvoff != 0.0) moving_q = 1'b1;
        cells++;
      end else if (key == "corner" || key == "source") begin
        text = "";
        if (words(body) < 2 || $sscanf(body, "%s %s", key, text) != 2)
          $fatal(1, "rivane_dac: %s:%0d: %s without a value", path, number, key);
      end else if (key == "seed") begin
        if (words(body) != 2 || $sscanf({body, " |"}, "%s %d %s", key, seed, extra) != 3 || extra != "|")
          $fatal(1, "rivane_dac: %s:%0d: seed is not one integer: '%s'", path, number, body);
      end else begin
        n = words(body) != 2 ? 0 : $sscanf({body, " |"}, "%s %f %s", key, x, extra);
        if (n != 3 || extra != "|" || !finite(x))
          $fatal(1, "rivane_dac: %s:%0d: %s needs one number, got '%s'", path, number, key, body);
        if (key == "vref") vref = x;
        else if (key == "iref") iref = x;
        else if (key == "rload_p") rload[SIDE_P] = x;
        else if (key == "rload_n") rload[SIDE_N] = x;
        else if (key == "tau_p") tau[SIDE_P] = x;
        else if (key == "tau_n") tau[SIDE_N] = x;
        else if (key == "t_wake") t_wake = x;
        else if (key == "c_fixed_p") c_fixed[SIDE_P] = x;
        else if (key == "c_fixed_n") c_fixed[SIDE_N] = x;
        else $fatal(1, "rivane_dac: %s:%0d: unknown key %s", path, number, key);
      end
    end
    $fclose(fd);
    for (int j = 0; j < REQUIRED; j++)
      if (!seen[j]) $fatal(1, "rivane_dac: %s: no %s", path, key_name(j));
    if (cells != CELLS)
      $fatal(1, "rivane_dac: %s: %0d cells, the control word has %0d (next: %s)", path, cells, CELLS, cell_name(cells));
    if (iref <= 0.0) $fatal(1, "rivane_dac: %s: iref %g is not positive", path, iref);
    for (int s = 0; s < 2; s++) begin
      if (rload[s] <= 0.0) $fatal(1, "rivane_dac: %s: rload %g is not positive", path, rload[s]);
      if (tau[s] <= 0.0) $fatal(1, "rivane_dac: %s: tau %g is not positive", path, tau[s]);
      if (c_fixed[s] < 0.0) $fatal(1, "rivane_dac: %s: c_fixed %g is negative", path, c_fixed[s]);
      c_mean[s] = tau[s] / rload[s];
      if (c_fixed[s] != c_mean[s]) moving_c = 1'b1;
    end
    for (int k = 0; k < CELLS; k++)
      if (cell_con[k] != 0.0 || cell_coff[k] != 0.0 || cell_cvon[k] != 0.0 || cell_cvoff[k] != 0.0) moving_c = 1'b1;
    if (t_wake < 0.0) $fatal(1, "rivane_dac: %s: t_wake %g is negative", path, t_wake);
    // a conductance may come out slightly negative from its extraction; the node's must stay positive
    negative = 0.0;
    for (int k = 0; k < CELLS; k++) if (cell_g[k] < 0.0) negative += cell_g[k];
    for (int s = 0; s < 2; s++)
      if (1.0 + rload[s] * negative <= 0.0)
        $fatal(1, "rivane_dac: %s: the negative conductances (%g S) leave the node none", path, negative);
  endtask

  // INSTANTS OF A CLOCK PERIOD
  // Each start, centre and end of a cell's transition on each output sits at a fixed offset from the fall:
  //   start c_sk - W_sk / 2, centre c_sk, end c_sk + W_sk / 2,  c_sk = DELAY_k + tau_s,  W_sk = RAMP_k + 2 tau_s.
  // At them the slope of I_s steps by
  //   ramp   +I_k / W_sk, 0, -I_k / W_sk        (output gaining the current; the losing one takes the negative)
  //   charge 4 Q / W_sk^2, -8 Q / W_sk^2, 4 Q / W_sk^2   (Q = Q_ON on the gaining output, Q_OFF on the losing one)
  // and G_s steps by +-G_k at the centre. Offsets that coincide form one instant.
  // The steps of all cells switching at an instant are sums over the set bits of the changed control word, read
  // as byte-wide tables: the sum over the cells set in a 39-bit word is five table reads.
  localparam int CHUNKS = 5;                 // bytes of the 39-bit control word
  // TO_X_S: the slope on output S of the cells moving to X; _UP and _UN: its parts per volt of u_p and u_n
  localparam int TO_P_P = 0, TO_N_P = 1, TO_P_N = 2, TO_N_N = 3, COND_P = 4, COND_N = 5, CAP_P = 6, CAP_N = 7,
                 CAPV_P = 8, CAPV_N = 9, TO_P_P_UP = 10, TO_P_P_UN = 11, TO_N_P_UP = 12, TO_N_P_UN = 13,
                 TO_P_N_UP = 14, TO_P_N_UN = 15, TO_N_N_UP = 16, TO_N_N_UN = 17, QUANTITIES = 18;

  int          instants;
  real         i_offset [ENTRIES];       // s after the fall
  real         i_offset_ps [ENTRIES];    // the same in time units
  bit          i_cond [ENTRIES];         // a conductance steps at the instant
  bit   [38:0] i_mask [ENTRIES];         // cells with a step at the instant (none when all their steps are 0)
  int          i_slots [ENTRIES + 1];    // the instant's tables are slots i_slots[j] .. i_slots[j + 1] - 1
  int          slot_chunk [ENTRIES * CHUNKS];  // the byte of the control word a slot's table reads
  real         steps [];                 // [slot][quantity][byte]
  real         cell_sum_i [CHUNKS * 256], cell_sum_g [CHUNKS * 256];  // I_k and G_k summed over a byte's cells
  real         cell_sum_con [CHUNKS * 256], cell_sum_coff [CHUNKS * 256];    // C_ON_k, C_OFF_k
  real         cell_sum_cvon [CHUNKS * 256], cell_sum_cvoff [CHUNKS * 256];  // CV_ON_k, CV_OFF_k

  function automatic int cell_of(input int chunk, input int bit_in_byte);
    return 38 - (8 * chunk + bit_in_byte);   // control bit b belongs to cell 38 - b; none above bit 38
  endfunction

  task automatic build_instants();
    int  order [ENTRIES], k, s, kind, j, slots, low, b;
    bit  moves;                           // the cell moves a conductance or capacitance at its centre
    real offset [ENTRIES], w, shape, ramp, q_gain, q_lose, qg_t, qg_l, ql_t, ql_l;
    real coef [];                         // [instant][cell][quantity]
    // entry code k * 6 + s * 3 + kind, sorted once by offset
    for (int e = 0; e < ENTRIES; e++) begin
      k = e / 6;
      s = e % 6 / 3;
      kind = e % 3;
      offset[e] = cell_delay[k] + tau[s] + (kind - CENTRE) * (cell_ramp[k] + 2 * tau[s]) / 2;
      order[e] = e;
    end
    for (int a = 1; a < ENTRIES; a++) begin
      int held, m;
      held = order[a];
      for (m = a - 1; m >= 0 && offset[order[m]] > offset[held]; m--) order[m + 1] = order[m];
      order[m + 1] = held;
    end
    coef = new[ENTRIES * CELLS * QUANTITIES];
    foreach (coef[n]) coef[n] = 0.0;
    j = -1;
    foreach (order[e]) begin
      k = order[e] / 6;
      s = order[e] % 6 / 3;
      kind = order[e] % 3;
      if (j < 0 || offset[order[e]] != i_offset[j]) begin
        j++;
        i_offset[j] = offset[order[e]];
        i_offset_ps[j] = offset[order[e]] / PS;
        i_mask[j] = '0;
        i_cond[j] = 1'b0;
      end
      moves = cell_g[k] != 0.0 || cell_con[k] != cell_coff[k] || cell_cvon[k] != cell_cvoff[k];
      if (kind == CENTRE && moves) i_cond[j] = 1'b1;
      w = cell_ramp[k] + 2 * tau[s];
      shape = kind == CENTRE ? -8.0 : 4.0;
      ramp = kind == CENTRE ? 0.0 : (kind == START ? 1.0 : -1.0) * cell_i[k] / w;
      // moving to OUTP, OUTP gains; moving to OUTN, OUTN gains
      q_gain = shape * cell_qon[k] / (w * w);
      q_lose = shape * cell_qoff[k] / (w * w);
      qg_t = shape * cell_qv_on[k] / (w * w);     // per volt of the taking output
      qg_l = -qg_t;                               // per volt of the losing output
      ql_t = shape * cell_qv_off[k] / (w * w);
      ql_l = -ql_t;
      // a centre without charge or conductance leaves the waveform straight: no point there
      if (ramp != 0.0 || q_gain != 0.0 || q_lose != 0.0 || qg_t != 0.0 || qg_l != 0.0 || ql_t != 0.0
          || ql_l != 0.0 || (kind == CENTRE && moves))
        i_mask[j][38 - k] = 1'b1;
      if (s == SIDE_P) begin
        coef[(j * CELLS + k) * QUANTITIES + TO_P_P] += ramp + q_gain;
        coef[(j * CELLS + k) * QUANTITIES + TO_N_P] += -ramp + q_lose;
        // moving to P, P takes (u_take = u_p, u_lose = u_n); moving to N, P loses (u_take = u_n, u_lose = u_p)
        coef[(j * CELLS + k) * QUANTITIES + TO_P_P_UP] += qg_t;
        coef[(j * CELLS + k) * QUANTITIES + TO_P_P_UN] += qg_l;
        coef[(j * CELLS + k) * QUANTITIES + TO_N_P_UP] += ql_l;
        coef[(j * CELLS + k) * QUANTITIES + TO_N_P_UN] += ql_t;
        if (kind == CENTRE) begin
          coef[(j * CELLS + k) * QUANTITIES + COND_P] += cell_g[k];
          coef[(j * CELLS + k) * QUANTITIES + CAP_P] += cell_con[k] - cell_coff[k];
          coef[(j * CELLS + k) * QUANTITIES + CAPV_P] += cell_cvon[k] - cell_cvoff[k];
        end
      end else begin
        coef[(j * CELLS + k) * QUANTITIES + TO_P_N] += -ramp + q_lose;
        coef[(j * CELLS + k) * QUANTITIES + TO_N_N] += ramp + q_gain;
        coef[(j * CELLS + k) * QUANTITIES + TO_P_N_UP] += ql_t;
        coef[(j * CELLS + k) * QUANTITIES + TO_P_N_UN] += ql_l;
        coef[(j * CELLS + k) * QUANTITIES + TO_N_N_UP] += qg_l;
        coef[(j * CELLS + k) * QUANTITIES + TO_N_N_UN] += qg_t;
        if (kind == CENTRE) begin
          coef[(j * CELLS + k) * QUANTITIES + COND_N] -= cell_g[k];
          coef[(j * CELLS + k) * QUANTITIES + CAP_N] -= cell_con[k] - cell_coff[k];
          coef[(j * CELLS + k) * QUANTITIES + CAPV_N] -= cell_cvon[k] - cell_cvoff[k];
        end
      end
    end
    instants = j + 1;
    // byte tables: T[byte] = T[byte without its lowest bit] + the coefficient of that bit's cell
    slots = 0;
    for (j = 0; j < instants; j++) begin
      i_slots[j] = slots;
      for (int c = 0; c < CHUNKS; c++)
        if ((i_mask[j] >> (8 * c)) & 8'hff) begin
          slot_chunk[slots] = c;
          slots++;
        end
    end
    i_slots[instants] = slots;
    steps = new[slots * QUANTITIES * 256];
    for (j = 0; j < instants; j++)
      for (int slot = i_slots[j]; slot < i_slots[j + 1]; slot++) begin
        int c;
        c = slot_chunk[slot];
        for (int q = 0; q < QUANTITIES; q++) begin
          steps[(slot * QUANTITIES + q) * 256] = 0.0;
          for (b = 1; b < 256; b++) begin
            low = 0;
            while (!b[low]) low++;
            k = cell_of(c, low);
            steps[(slot * QUANTITIES + q) * 256 + b] = steps[(slot * QUANTITIES + q) * 256 + (b & (b - 1))]
              + (k >= 0 ? coef[(j * CELLS + k) * QUANTITIES + q] : 0.0);
          end
        end
      end
    for (int c = 0; c < CHUNKS; c++) begin
      cell_sum_i[c * 256] = 0.0;
      cell_sum_g[c * 256] = 0.0;
      cell_sum_con[c * 256] = 0.0;
      cell_sum_coff[c * 256] = 0.0;
      cell_sum_cvon[c * 256] = 0.0;
      cell_sum_cvoff[c * 256] = 0.0;
      for (b = 1; b < 256; b++) begin
        low = 0;
        while (!b[low]) low++;
        k = cell_of(c, low);
        cell_sum_i[c * 256 + b] = cell_sum_i[c * 256 + (b & (b - 1))] + (k >= 0 ? cell_i[k] : 0.0);
        cell_sum_g[c * 256 + b] = cell_sum_g[c * 256 + (b & (b - 1))] + (k >= 0 ? cell_g[k] : 0.0);
        cell_sum_con[c * 256 + b] = cell_sum_con[c * 256 + (b & (b - 1))] + (k >= 0 ? cell_con[k] : 0.0);
        cell_sum_coff[c * 256 + b] = cell_sum_coff[c * 256 + (b & (b - 1))] + (k >= 0 ? cell_coff[k] : 0.0);
        cell_sum_cvon[c * 256 + b] = cell_sum_cvon[c * 256 + (b & (b - 1))] + (k >= 0 ? cell_cvon[k] : 0.0);
        cell_sum_cvoff[c * 256 + b] = cell_sum_cvoff[c * 256 + (b & (b - 1))] + (k >= 0 ? cell_cvoff[k] : 0.0);
      end
    end
  endtask

  // sum of I_k (or G_k) over the cells set in a control word
  function real sum_i(input bit [38:0] word);
    sum_i = 0.0;
    for (int c = 0; c < CHUNKS; c++) sum_i += cell_sum_i[c * 256 + ((word >> (8 * c)) & 8'hff)];
  endfunction

  function real sum_g(input bit [38:0] word);
    sum_g = 0.0;
    for (int c = 0; c < CHUNKS; c++) sum_g += cell_sum_g[c * 256 + ((word >> (8 * c)) & 8'hff)];
  endfunction

  // capacitance at vref and its slope with the voltage on an output whose cells set in `on` have their current
  // there and the others not
  function real sum_c(input bit [38:0] on);
    sum_c = 0.0;
    for (int c = 0; c < CHUNKS; c++)
      sum_c += cell_sum_con[c * 256 + ((on >> (8 * c)) & 8'hff)] + cell_sum_coff[c * 256 + ((~on >> (8 * c)) & 8'hff)];
  endfunction

  function real sum_cv(input bit [38:0] on);
    sum_cv = 0.0;
    for (int c = 0; c < CHUNKS; c++)
      sum_cv += cell_sum_cvon[c * 256 + ((on >> (8 * c)) & 8'hff)] + cell_sum_cvoff[c * 256 + ((~on >> (8 * c)) & 8'hff)];
  endfunction

  initial begin
    read_params();
    build_instants();
    loaded = 1'b1;
  end

  // OUTPUT NODES
  event        point;                    // every written point: a breakpoint of the waveform
  real         cur [2], slope [2], cond [2];
  real         cap [2], capv [2];        // the output's capacitance at vref and its slope with the voltage
  real         a = 1.0;                  // IREF / iref times the wake factor
  bit          powered_down = 1'b0, waking = 1'b0, busy = 1'b0, started = 1'b0;
  real         t_rise;                   // s, PD falling
  bit   [38:0] on_p;                     // 1: the cell's current is on OUTP

  // v0: the node on the folded ramps; the capacitance beyond c_mean takes R_th dC dv0/dt from it
  function real node(input int s);
    real r_th, v0, dv0;
    r_th = rload[s] / (1.0 + rload[s] * a * cond[s]);
    v0 = VDDA - r_th * a * (cur[s] + cond[s] * (VDDA - VSS - vref));
    if (!moving_c) return v0;
    dv0 = -r_th * a * slope[s];
    return v0 - r_th * (cap[s] + capv[s] * (v0 - VSS - vref) - c_mean[s]) * dv0;
  endfunction

  task write_point();
    OUTP = node(SIDE_P);
    OUTN = node(SIDE_N);
    -> point;
  endtask

  task settle_on(input bit [38:0] word);
    on_p = word;
    cur[SIDE_P] = sum_i(word);
    cur[SIDE_N] = sum_i(~word);
    cond[SIDE_P] = sum_g(word);
    cond[SIDE_N] = sum_g(~word);
    cap[SIDE_P] = c_fixed[SIDE_P] + sum_c(word);
    cap[SIDE_N] = c_fixed[SIDE_N] + sum_c(~word);
    capv[SIDE_P] = sum_cv(word);
    capv[SIDE_N] = sum_cv(~word);
    slope[SIDE_P] = 0.0;
    slope[SIDE_N] = 0.0;
  endtask

  // POWER-DOWN
  always @(PD) begin
    if (PD === 1'b1 && !powered_down) begin
      if (started) begin write_point(); #0; end
      powered_down = 1'b1;
      waking = 1'b0;
      a = 0.0;
      write_point();
    end else if (PD === 1'b0 && powered_down) begin
      powered_down = 1'b0;
      waking = 1'b1;
      t_rise = $realtime * PS;
    end else if (PD !== 1'b0 && PD !== 1'b1 && $time > 0) $fatal(1, "rivane_dac: PD unknown at %t", $realtime);
  end

  always @(negedge CLK)
    if (busy) $fatal(1, "rivane_dac: a cell's transition outlasts the clock period (CLK falling at %t)", $realtime);

  // ONE CLOCK PERIOD
  always @(falls) begin : period
    real         tf_ps, gain, t_last, d_slope_p, d_slope_n, d_cond_p, d_cond_n, d_cap_p, d_cap_n, d_capv_p, d_capv_n;
    real         u_p, u_n;             // the outputs' voltages from vref at the fall
    bit   [38:0] target, changed, to_p, to_n;
    int          base, bp, bn, byte_p [CHUNKS], byte_n [CHUNKS];
    if (!loaded) $fatal(1, "rivane_dac: CLK falling before the parameter file is read");
    if ($isunknown(retimed))
      $fatal(1, "rivane_dac: controls unknown at CLK falling (%t); hold RST_N low first", $realtime);
    tf_ps = $realtime;
    target = retimed ^ swapped;
    gain = powered_down ? 0.0 : IREF / iref;
    if (waking && t_wake > 0.0) gain *= 1.0 - $exp(-(tf_ps * PS - t_rise) * LN_1023 / t_wake);
    if (!started) begin
      // first fall: the cells start settled on their sides
      settle_on(target);
      a = gain;
      started = 1'b1;
      write_point();
    end else if (gain != a) begin
      write_point();
      #0;
      a = gain;
      write_point();
    end
    changed = target ^ on_p;
    if (changed != '0) begin
      busy = 1'b1;
      to_p = changed & target;
      to_n = changed & ~target;
      for (int c = 0; c < CHUNKS; c++) begin
        byte_p[c] = (to_p >> (8 * c)) & 8'hff;
        byte_n[c] = (to_n >> (8 * c)) & 8'hff;
      end
      t_last = 0.0;
      u_p = node(SIDE_P) - VSS - vref;
      u_n = node(SIDE_N) - VSS - vref;
      for (int j = 0; j < instants; j++) begin
        if ((i_mask[j] & changed) == '0) continue;
        d_slope_p = 0.0;
        d_slope_n = 0.0;
        d_cond_p = 0.0;
        d_cond_n = 0.0;
        d_cap_p = 0.0;
        d_cap_n = 0.0;
        d_capv_p = 0.0;
        d_capv_n = 0.0;
        for (int slot = i_slots[j]; slot < i_slots[j + 1]; slot++) begin
          bp = byte_p[slot_chunk[slot]];
          bn = byte_n[slot_chunk[slot]];
          if ((bp | bn) == 0) continue;
          base = slot * QUANTITIES * 256;
          if (bp != 0) begin
            d_slope_p += steps[base + TO_P_P * 256 + bp];
            d_slope_n += steps[base + TO_P_N * 256 + bp];
            if (moving_q) begin
              d_slope_p += u_p * steps[base + TO_P_P_UP * 256 + bp] + u_n * steps[base + TO_P_P_UN * 256 + bp];
              d_slope_n += u_p * steps[base + TO_P_N_UP * 256 + bp] + u_n * steps[base + TO_P_N_UN * 256 + bp];
            end
          end
          if (bn != 0) begin
            d_slope_p += steps[base + TO_N_P * 256 + bn];
            d_slope_n += steps[base + TO_N_N * 256 + bn];
            if (moving_q) begin
              d_slope_p += u_p * steps[base + TO_N_P_UP * 256 + bn] + u_n * steps[base + TO_N_P_UN * 256 + bn];
              d_slope_n += u_p * steps[base + TO_N_N_UP * 256 + bn] + u_n * steps[base + TO_N_N_UN * 256 + bn];
            end
          end
          if (i_cond[j]) begin
            d_cond_p += steps[base + COND_P * 256 + bp] - steps[base + COND_P * 256 + bn];
            d_cond_n += steps[base + COND_N * 256 + bp] - steps[base + COND_N * 256 + bn];
            if (moving_c) begin
              d_cap_p += steps[base + CAP_P * 256 + bp] - steps[base + CAP_P * 256 + bn];
              d_cap_n += steps[base + CAP_N * 256 + bp] - steps[base + CAP_N * 256 + bn];
              d_capv_p += steps[base + CAPV_P * 256 + bp] - steps[base + CAPV_P * 256 + bn];
              d_capv_n += steps[base + CAPV_N * 256 + bp] - steps[base + CAPV_N * 256 + bn];
            end
          end
        end
        #(tf_ps + i_offset_ps[j] - $realtime);
        cur[SIDE_P] += slope[SIDE_P] * (i_offset[j] - t_last);
        cur[SIDE_N] += slope[SIDE_N] * (i_offset[j] - t_last);
        t_last = i_offset[j];
        if (moving_c) begin
          // the slope enters the node through the capacitance: every instant is a step
          write_point();
          #0;
          cond[SIDE_P] += d_cond_p;
          cond[SIDE_N] += d_cond_n;
          cap[SIDE_P] += d_cap_p;
          cap[SIDE_N] += d_cap_n;
          capv[SIDE_P] += d_capv_p;
          capv[SIDE_N] += d_capv_n;
          slope[SIDE_P] += d_slope_p;
          slope[SIDE_N] += d_slope_n;
          write_point();
        end else begin
          if (d_cond_p != 0.0 || d_cond_n != 0.0) begin
            write_point();
            #0;
            cond[SIDE_P] += d_cond_p;
            cond[SIDE_N] += d_cond_n;
          end
          write_point();
          slope[SIDE_P] += d_slope_p;
          slope[SIDE_N] += d_slope_n;
        end
      end
      // the ramps have ended: the settled sums, free of the slopes' rounding
      settle_on(target);
      busy = 1'b0;
    end
  end

endmodule
