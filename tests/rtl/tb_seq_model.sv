// Self-checking bench of the sequencer (rtl/sikar_seq.sv) around the real-number model of the die
// (model/sikar_model.sv). Cases come from +cases=FILE (tests/cases/seq_model.txt), one a line:
//   name  plant  onset
// plant is a model parameter file (a path from +root=DIR unless it starts with '/') or a plant
// override of design review R5, stuck_at_1 / stuck_at_0 (cmp forced, the model not used, onset
// '-'); onset is the model's lowest oscillating code in test mode, 0 to 31, or none.
//
// For a model case the onset is placed with the model's scale on the pairs' conductance, die.s_g:
// the critical scale s_c of a code (the lowest scale at which it oscillates in test mode) is
// bracketed and bisected to a ratio of 1 + TOL (bisection in log s), then
//   onset 1..31: s_g = sqrt(hi(onset) * lo(onset - 1))  (the onset oscillates, the code below not)
//   onset 0:     s_g = hi(0)                            (just above code 0's critical scale)
//   none:        s_g = lo(31)                           (code 31 just stable)
// and die.onset_code() must give the case's onset (32 for none), else the case cannot be set up
// and counts one failure. Critical scales are kept for the codes of one parameter file.
//
// Each case then: reset (code 0, normal mode, flag 0), the search at 50 MHz, and the checks
//   code and flag:  onset 1..31: flag 1 and |code - onset| <= 1; onset 0 or stuck_at_1: code 0,
//                   flag 0; none or stuck_at_0: code 31, flag 0 (rtl/sikar_seq.sv: no wrap, code 0
//                   tried once more); normal mode with the test outputs quiet after the search;
//   normal-mode Q:  at the final code in normal mode, for flag 1, no growing mode
//                   (die.unstable(code, 1) == 0) and x = g / G_L within 0.72 to 1.30 (design
//                   review R7); x and q_enh are printed for every model case;
//   load:           from power-up with the clock stopped, load = 1 puts code_in (the case's code)
//                   on code in normal mode at once with the test outputs quiet, and code follows a
//                   change of code_in (the fused code at power-up).
// Prints "FAIL case: reason" for each failed check, one line of figures a case, "cases run: N",
// and last "failures = N" (failed checks, a case that cannot be set up counted as one); ends with
// $finish.
`timescale 1ns / 1ps
module tb_seq_model;
  localparam real TOL = 2e-4;        // bisection end: hi / lo <= 1 + TOL
  localparam int MAX_BRACKET = 12;   // bracket widenings before a critical scale is given up
  localparam int MAX_BISECT = 40;
  localparam real X_MIN = 0.72, X_MAX = 1.30;  // design review R7 window on x in normal mode
  localparam int ONSET_NONE = 32;

  logic clk = 1'b0, rst_n = 1'b1, test_en = 1'b0, load = 1'b0, idle = 1'b0;
  logic [4:0] code_in = '0;
  logic [4:0] code;
  logic normal, quench, kick, det_en, sample, strobe, flag;
  logic cmp, cmp_die, strobe_die;
  int plant = 0;      // 0: the model, 1: cmp stuck at 1, 2: cmp stuck at 0
  bit clk_on = 1'b0;

  sikar_seq seq (
      .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp), .load(load), .code_in(code_in),
      .idle(idle), .code(code), .normal(normal), .quench(quench), .kick(kick), .det_en(det_en),
      .sample(sample), .strobe(strobe), .flag(flag)
  );
  sikar_model die (
      .code(code), .normal(normal), .quench(quench), .kick(kick), .det_en(det_en),
      .sample(sample), .strobe(strobe_die), .cmp(cmp_die)
  );
  // under a plant override the model sees no strobe and cmp is forced
  assign strobe_die = (plant == 0) && strobe;
  assign cmp = (plant == 1) ? 1'b1 : (plant == 2) ? 1'b0 : cmp_die;

  always #10 if (clk_on) clk = ~clk;  // the tester's 50 MHz

  int failures = 0, cases_run = 0;
  string root;

  // critical scales of the codes of the present parameter file
  string cache_file = "";
  bit    have_c[32];
  real   lo_c[32], hi_c[32];

  task automatic check(input string name, input bit ok, input string msg);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, msg);
    end
  endtask

  function automatic bit osc_at(input int c, input real s);
    die.s_g = s;
    return die.unstable(c, 1'b0);
  endfunction

  // bracket and bisect the critical scale of code c: lo_c (quiet) and hi_c (oscillating)
  task automatic crit_scale(input int c, output bit ok);
    real s, f, lo, hi, a, b, a_r, b_r, x_crit;
    int ref_c, n;
    bit u;
    ok = 1'b1;
    if (have_c[c]) return;
    // first guess: x is affine in s_g (x = a s_g - b, a and b from x_of at s_g 1 and 0); the
    // scale that gives code c the x at which a code already bisected turns; else 1, the die's own
    ref_c = -1;
    for (int k = 0; k < 32; k++) if (have_c[k] && ref_c < 0) ref_c = k;
    s = 1.0;
    f = 1.5;
    if (ref_c >= 0) begin
      die.s_g = 0.0;
      b_r = -die.x_of(ref_c, 1'b0);
      b = -die.x_of(c, 1'b0);
      die.s_g = 1.0;
      a_r = die.x_of(ref_c, 1'b0) + b_r;
      a = die.x_of(c, 1'b0) + b;
      x_crit = a_r * $sqrt(lo_c[ref_c] * hi_c[ref_c]) - b_r;
      if (a > 0.0 && x_crit + b > 0.0) begin
        s = (x_crit + b) / a;
        f = 1.02;
      end
    end
    u = osc_at(c, s);
    n = 0;
    if (u) begin
      hi = s;
      lo = s / f;
      while (osc_at(c, lo) && n < MAX_BRACKET) begin
        hi = lo; f = f * f; lo = lo / f; n++;
      end
      if (n >= MAX_BRACKET) ok = 1'b0;
    end else begin
      lo = s;
      hi = s * f;
      while (!osc_at(c, hi) && n < MAX_BRACKET) begin
        lo = hi; f = f * f; hi = hi * f; n++;
      end
      if (n >= MAX_BRACKET) ok = 1'b0;
    end
    if (!ok) return;
    n = 0;
    while (hi / lo > 1.0 + TOL && n < MAX_BISECT) begin
      s = $sqrt(lo * hi);
      if (osc_at(c, s)) hi = s; else lo = s;
      n++;
    end
    if (hi / lo > 1.0 + TOL) begin ok = 1'b0; return; end
    lo_c[c] = lo;
    hi_c[c] = hi;
    have_c[c] = 1'b1;
  endtask

  // place the onset on the model; ok = 0 when it cannot be placed
  task automatic place_onset(input string name, input int on, output real s, output bit ok);
    bit ok1, ok2;
    ok = 1'b1;
    s = 1.0;
    if (on == 0) begin
      crit_scale(0, ok1);
      if (!ok1) begin check(name, 1'b0, "no critical scale of code 0"); ok = 0; return; end
      s = hi_c[0];
    end else if (on == ONSET_NONE) begin
      crit_scale(31, ok1);
      if (!ok1) begin check(name, 1'b0, "no critical scale of code 31"); ok = 0; return; end
      s = lo_c[31];
    end else begin
      crit_scale(on, ok1);
      crit_scale(on - 1, ok2);
      if (!ok1 || !ok2) begin
        check(name, 1'b0, $sformatf("no critical scale of code %0d or %0d", on, on - 1));
        ok = 0;
        return;
      end
      if (!(hi_c[on] < lo_c[on-1])) begin
        check(name, 1'b0, $sformatf("codes %0d and %0d have no scale between them (%.6f, %.6f)",
                                    on - 1, on, lo_c[on-1], hi_c[on]));
        ok = 0;
        return;
      end
      s = $sqrt(hi_c[on] * lo_c[on-1]);
    end
    die.s_g = s;
  endtask

  function automatic string onset_str(input int on);
    if (on == ONSET_NONE) return "none";
    return $sformatf("%0d", on);
  endfunction

  // reset, the search at 50 MHz; ended = 0 when it does not start or end
  task automatic search(output bit ended);
    int cycles;
    clk_on = 1'b0; clk = 1'b0; test_en = 1'b0; load = 1'b0;
    #5 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    ended = 1'b0;
    clk_on = 1'b1;
    #40 test_en = 1'b1;
    cycles = 0;
    while (normal && cycles < 5) begin @(posedge clk); cycles++; end
    if (normal) return;
    cycles = 0;
    while (!normal && cycles < 400) begin @(posedge clk); cycles++; end
    if (normal) ended = 1'b1;
    #100;
  endtask

  task automatic run_case(input string name, input string plant_s, input int on);
    real s, x, q;
    bit ok, ended, stab;
    int oc, c, exp_code, exp_flag;
    string pfile, stab_s;
    cases_run++;
    s = 1.0;
    oc = -1;
    if (plant_s == "stuck_at_1") begin
      plant = 1;
      on = 0;
    end else if (plant_s == "stuck_at_0") begin
      plant = 2;
      on = ONSET_NONE;
    end else begin
      int fd;
      plant = 0;
      if (plant_s[0] == "/") pfile = plant_s;
      else pfile = {root, "/", plant_s};
      fd = $fopen(pfile, "r");
      if (fd == 0) begin
        check(name, 1'b0, {"cannot open the parameter file ", pfile});
        return;
      end
      $fclose(fd);
      if (pfile != cache_file) begin
        die.read_params(pfile);
        cache_file = pfile;
        for (int k = 0; k < 32; k++) have_c[k] = 1'b0;
      end
      place_onset(name, on, s, ok);
      if (!ok) return;
      oc = die.onset_code();
      if (oc != on) begin
        check(name, 1'b0, $sformatf("onset not placed: the model's onset code is %0d at s_g %.6f, not %s",
                                    oc, s, onset_str(on)));
        return;
      end
    end

    // the search
    search(ended);
    check(name, ended, "the search did not start or never ended");
    check(name, (^{code, flag, normal}) !== 1'bx,
          $sformatf("unknown output after the search: code %b flag %b normal %b", code, flag, normal));
    c = int'(code);
    if (on == 0) begin
      check(name, c == 0 && flag === 1'b0,
            $sformatf("code %0d flag %0d, expected code 0 flag 0 (onset 0)", c, flag));
    end else if (on == ONSET_NONE) begin
      check(name, c == 31 && flag === 1'b0,
            $sformatf("code %0d flag %0d, expected code 31 flag 0 (no onset)", c, flag));
    end else begin
      check(name, flag === 1'b1, $sformatf("flag %0d, expected 1 (onset %0d)", flag, on));
      check(name, c >= on - 1 && c <= on + 1,
            $sformatf("code %0d, more than one code from the onset %0d", c, on));
    end
    check(name, normal === 1'b1 && !quench && !kick && !det_en && !sample && !strobe,
          "not in normal mode with the test outputs quiet after the search");

    // normal-mode Q at the final code
    stab_s = "-";
    if (plant == 0) begin
      x = die.x_of(c, 1'b1);
      q = die.q_enh(c, 1'b1);
      if (flag == 1'b1) begin
        stab = !die.unstable(c, 1'b1);
        stab_s = $sformatf("%0d", stab);
        check(name, stab, $sformatf("a growing mode in normal mode at code %0d", c));
        check(name, x >= X_MIN && x <= X_MAX,
              $sformatf("x %.4f in normal mode at code %0d, outside %.2f to %.2f", x, c, X_MIN, X_MAX));
      end
      $display({"case %s: plant %s onset %s s_g %.6f onset_code %0d code %0d flag %0d",
                " x_norm %.4f q_enh %.3f stable_norm %s"},
               name, plant_s, onset_str(on), s, oc, c, flag, x, q, stab_s);
    end else begin
      $display("case %s: plant %s (no model) onset %s code %0d flag %0d",
               name, plant_s, onset_str(on), c, flag);
    end
    test_en = 1'b0;
    #100;

    // load with the clock stopped from power-up: the case's code at once
    clk_on = 1'b0; clk = 1'b0;
    rst_n = 1'b0; load = 1'b0; code_in = 5'(c);
    #30 rst_n = 1'b1;
    #30 load = 1'b1;
    #1 check(name, code === 5'(c) && normal === 1'b1 && flag === 1'b0,
             $sformatf("load with the clock stopped: code %0d normal %b, expected code %0d in normal mode",
                       code, normal, c));
    check(name, quench === 1'b0 && kick === 1'b0 && det_en === 1'b0 && sample === 1'b0
                && strobe === 1'b0, "load with the clock stopped: test outputs active");
    code_in = ~5'(c);
    #1 check(name, code === ~5'(c), "load with the clock stopped: code does not follow code_in");
    #10 load = 1'b0;
    code_in = '0;
    #10;
  endtask

  initial begin
    int fd, n, on;
    bit good;
    string line, name, plant_s, onset_s, extra, cases_file;
    if (!$value$plusargs("cases=%s", cases_file) || !$value$plusargs("root=%s", root)) begin
      $display("FAIL bench: give +cases=FILE +root=DIR");
      $display("cases run: 0");
      $display("failures = 1");
      $finish;
    end
    fd = $fopen(cases_file, "r");
    if (fd == 0) begin
      check("bench", 1'b0, {"cannot open ", cases_file});
    end else begin
      while ($fgets(line, fd)) begin
        if (line.len() < 2 || line[0] == "#") continue;
        n = $sscanf(line, "%s %s %s %s", name, plant_s, onset_s, extra);
        if (n != 3) begin
          check("cases", 1'b0, {"unparsed line: ", line});
          continue;
        end
        good = 1'b1;
        if (plant_s == "stuck_at_1" || plant_s == "stuck_at_0") begin
          good = (onset_s == "-");
          on = -1;
        end else if (onset_s == "none") begin
          on = ONSET_NONE;
        end else begin
          for (int k = 0; k < onset_s.len(); k++)
            if (onset_s[k] < "0" || onset_s[k] > "9") good = 1'b0;
          on = onset_s.atoi();
          if (onset_s.len() < 1 || onset_s.len() > 2 || on > 31) good = 1'b0;
        end
        if (!good) begin
          check("cases", 1'b0, {"unparsed line: ", line});
          continue;
        end
        run_case(name, plant_s, on);
      end
      $fclose(fd);
    end
    if (cases_run == 0) check("bench", 1'b0, "no cases run");
    $display("cases run: %0d", cases_run);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
