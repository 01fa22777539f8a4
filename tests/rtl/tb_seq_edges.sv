// Self-checking bench of the sequencer's search and its edge rules (design review R5), and of
// `load` with the clock stopped from power-up. The plant is a behavioural comparator: it reads 1
// when the code on the DAC at the strobe is at or above the case's onset. Cases come from
// tests/cases/seq_edges.txt. Prints "N passed, N failed" and exits non-zero on a failure.
`timescale 1ns / 1ps
module tb_seq_edges;
  logic clk = 1'b0, rst_n = 1'b1, test_en = 1'b0, cmp = 1'b0, load = 1'b0;
  logic [4:0] code_in = '0;
  logic [4:0] code;
  logic normal, quench, kick, det_en, sample, strobe, flag;
  int onset;
  int passed = 0, failed = 0;
  bit clk_on = 1'b0;

  sikar_seq dut (.*);

  always #10 if (clk_on) clk = ~clk;
  // behavioural plant: decides while strobe is high, holds otherwise (as the SR latch does)
  always @(posedge strobe) #1 cmp = (int'(code) >= onset);

  task automatic check(string name, bit ok, string msg);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", name, msg);
    end
  endtask

  task automatic run_case(string name, int on, int exp_code, int exp_flag);
    int cycles;
    onset = on;
    clk_on = 1'b0; clk = 1'b0; test_en = 1'b0; load = 1'b0; cmp = 1'b0;
    #5 rst_n = 1'b0; #25 rst_n = 1'b1;
    check(name, code == 5'd0 && normal && !flag, "reset state is not code 0, normal mode");
    clk_on = 1'b1;
    #40 test_en = 1'b1;
    cycles = 0;
    while (!(normal && !quench && det_en == 1'b0 && cycles > 2) && cycles < 200) begin
      @(posedge clk);
      cycles++;
    end
    #100;
    check(name, cycles < 200, "search never ended");
    check(name, int'(code) == exp_code, $sformatf("code %0d, expected %0d", code, exp_code));
    check(name, int'(flag) == exp_flag, $sformatf("flag %0d, expected %0d", flag, exp_flag));
    check(name, normal && !quench && !kick && !det_en && !sample && !strobe,
          "not in normal mode after the search");
    test_en = 1'b0;
    #100;
  endtask

  initial begin
    int fd, on, ec, ef, n;
    string line, name;
    fd = $fopen("tests/cases/seq_edges.txt", "r");
    if (fd == 0) begin
      $display("FAIL: cannot open tests/cases/seq_edges.txt");
      $display("0 passed, 1 failed");
      $fatal(1);
    end
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s %d %d %d", name, on, ec, ef);
      if (n != 4) begin
        check("cases", 1'b0, {"unparsed line: ", line});
        continue;
      end
      run_case(name, on, ec, ef);
    end
    $fclose(fd);

    // load with the clock stopped from power-up: code_in and normal mode at once
    clk_on = 1'b0; clk = 1'b0; test_en = 1'b0;
    rst_n = 1'b0; load = 1'b0; code_in = 5'd19;
    #30 rst_n = 1'b1;
    #30 load = 1'b1;
    #1 check("load_no_clock", code == 5'd19 && normal, "load did not hold code_in without a clock");
    check("load_no_clock", !quench && !kick && !det_en && !sample && !strobe,
          "test outputs active under load");
    code_in = 5'd7;
    #1 check("load_no_clock", code == 5'd7, "code does not follow code_in under load");
    // load during a running search stops it and holds code_in
    load = 1'b0; onset = 9; clk_on = 1'b1; test_en = 1'b1;
    #500 load = 1'b1;
    #1 check("load_in_search", code == 5'd7 && normal && !quench && !strobe,
             "load did not take over a running search");
    #200 check("load_in_search", code == 5'd7 && normal, "search resumed under load");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end
endmodule
