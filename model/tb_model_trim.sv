// tb_model_trim: the product's sequence on the model. The sequencer (rtl/sikar_seq.sv) trims
// the model die at the trim point (+trim=FILE: parameters fitted at the trim supply and
// temperature), then the die powers up at its operating point (+op=FILE) with the trimmed code
// loaded through load/code_in and the clock stopped, and S21 is swept from 3 to 9 GHz
// (601 points, as the transistor benches sweep) into +s21=FILE (columns f_hz s21_db).
// Prints, as "name = value": code, flag (from the sequencer), onset_code (the model's lowest
// oscillating code in test mode at the trim point, 32: none), itail_test_ma at the code,
// x_test (loss cancelled at the code in test mode), itail_norm_ma, x_norm, q_enh (normal mode at
// the operating point), q_loaded (the filter's f_c / BW), and stable_norm (1: no growing mode in normal mode at the code).
// With +codes=FILE it also writes S21 in normal mode at the operating point for every code 0..31
// (columns code f_hz s21_db), a record of the response against the code, and prints
// stable_cNN (1: no growing mode in normal mode at code NN).
`timescale 1ns / 1ps
module tb_model_trim;
  logic clk = 1'b0, rst_n = 1'b0, test_en = 1'b0, load = 1'b0, idle = 1'b0;
  logic [4:0] code_in = '0;
  logic [4:0] code;
  logic normal, quench, kick, det_en, sample, strobe, flag, cmp;
  string f_trim, f_op, f_s21, f_codes;

  sikar_seq   seq (.*);
  sikar_model die (.*);

  always #10 clk = ~clk;  // the tester's 50 MHz

  initial begin
    int fd, c, onset, cycles;
    if (!$value$plusargs("trim=%s", f_trim) || !$value$plusargs("op=%s", f_op)
        || !$value$plusargs("s21=%s", f_s21))
      $fatal(1, "tb_model_trim: give +trim=FILE +op=FILE +s21=FILE");
    die.read_params(f_trim);
    onset = die.onset_code();
    #60 rst_n = 1'b1;
    #600 test_en = 1'b1;
    // the search: normal falls at its start and rises after its final quench
    cycles = 0;
    while (normal && cycles < 5) begin @(posedge clk); cycles++; end
    if (normal) $fatal(1, "tb_model_trim: the search did not start");
    cycles = 0;
    while (!normal && cycles < 400) begin @(posedge clk); cycles++; end
    if (!normal) $fatal(1, "tb_model_trim: the search never ended");
    #100;
    c = int'(code);
    $display("code = %0d", c);
    $display("flag = %0d", flag);
    $display("onset_code = %0d", onset);
    $display("itail_test_ma = %.4f", 1e3 * die.i_tail(c, 1'b0));
    $display("x_test = %.4f", die.x_of(c, 1'b0));
    // power-up at the operating point with the fused code, clock stopped
    rst_n = 1'b0;
    test_en = 1'b0;
    code_in = 5'(c);
    load = 1'b1;
    #30 rst_n = 1'b1;
    #30;
    if (code !== 5'(c) || normal !== 1'b1) $fatal(1, "tb_model_trim: load did not hold the code");
    die.read_params(f_op);
    $display("itail_norm_ma = %.4f", 1e3 * die.i_tail(c, 1'b1));
    $display("x_norm = %.4f", die.x_of(c, 1'b1));
    $display("q_enh = %.3f", die.q_enh(c, 1'b1));
    $display("q_loaded = %.3f", die.q_loaded(c, 1'b1));
    $display("stable_norm = %0d", !die.unstable(c, 1'b1));
    fd = $fopen(f_s21, "w");
    if (fd == 0) $fatal(1, "tb_model_trim: cannot write %s", f_s21);
    for (int k = 0; k <= 600; k++) begin
      real f;
      f = 3e9 + k * 1e7;
      $fdisplay(fd, "%.6e %.6f", f, die.s21_db(f, c, 1'b1));
    end
    $fclose(fd);
    if ($value$plusargs("codes=%s", f_codes)) begin
      fd = $fopen(f_codes, "w");
      if (fd == 0) $fatal(1, "tb_model_trim: cannot write %s", f_codes);
      for (int cc = 0; cc < 32; cc++) begin
        $display("stable_c%02d = %0d", cc, !die.unstable(cc, 1'b1));
        for (int k = 0; k <= 600; k++) begin
          real f;
          f = 3e9 + k * 1e7;
          $fdisplay(fd, "%0d %.6e %.6f", cc, f, die.s21_db(f, cc, 1'b1));
        end
      end
      $fclose(fd);
    end
    $finish;
  end
endmodule
