// Self-checking bench of the sequencer's search and its edge rules (design review R5), of
// `load` with the clock stopped from power-up, and of `idle` (quench in normal mode). The plant
// is a behavioural comparator: it reads 1 when the code on the DAC at the strobe is at or above
// the case's onset. Cases come from tests/cases/seq_edges.txt; each runs twice, with idle held at
// 0 and then at 1 through the search: the second search must be the first, cycle for cycle, and
// then quench in normal mode until idle falls. Prints "N passed, N failed" and exits non-zero on
// a failure.
`timescale 1ns / 1ps
module tb_seq_edges;
  logic clk = 1'b0, rst_n = 1'b1, test_en = 1'b0, cmp = 1'b0, load = 1'b0, idle = 1'b0;
  logic [4:0] code_in = '0;
  logic [4:0] code;
  logic normal, quench, kick, det_en, sample, strobe, flag;
  int onset;
  int passed = 0, failed = 0;
  bit clk_on = 1'b0;
  logic [11:0] trace[$];  // outputs each cycle of the last search with idle at 0

  wire [11:0] outs = {code, normal, quench, kick, det_en, sample, strobe, flag};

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

  // idl: the level of idle through the search. With idle at 1 the search's outputs must be those
  // of the same case's search with idle at 0 (the trace), and normal mode must then be quenched.
  task automatic run_case(string name, int on, int exp_code, int exp_flag, bit idl);
    int cycles, k;
    bit same;
    onset = on;
    clk_on = 1'b0; clk = 1'b0; test_en = 1'b0; load = 1'b0; cmp = 1'b0; idle = 1'b0;
    #5 rst_n = 1'b0; #25 rst_n = 1'b1;
    check(name, code == 5'd0 && normal && !flag, "reset state is not code 0, normal mode");
    idle = idl;
    clk_on = 1'b1;
    #40 test_en = 1'b1;
    cycles = 0;
    k = 0;
    same = 1'b1;
    if (!idl) trace.delete();
    while (!(normal && quench == idl && det_en == 1'b0 && cycles > 2) && cycles < 200) begin
      @(posedge clk);
      cycles++;
      #1 if (!normal) begin
        if (!idl) trace.push_back(outs);
        else begin
          if (k >= trace.size() || outs !== trace[k]) same = 1'b0;
          k++;
        end
      end
    end
    #100;
    check(name, cycles < 200, "search never ended");
    if (idl) check(name, same && k == trace.size(), "idle = 1 changed the search");
    check(name, int'(code) == exp_code, $sformatf("code %0d, expected %0d", code, exp_code));
    check(name, int'(flag) == exp_flag, $sformatf("flag %0d, expected %0d", flag, exp_flag));
    check(name, normal && quench == idl && !kick && !det_en && !sample && !strobe,
          idl ? "not quenched in normal mode after the search" : "not in normal mode after the search");
    if (idl) begin
      idle = 1'b0;
      #1 check(name, !quench && normal && int'(code) == exp_code && int'(flag) == exp_flag,
               "idle falling did not return quench to 0 alone");
    end
    test_en = 1'b0;
    #100;
  endtask

  // idle in normal mode after a search (code 14, flag 1): quench and nothing else, with the
  // clock running and stopped; idle falling returns quench to 0
  task automatic idle_normal();
    string name = "idle_normal";
    run_case(name, 14, 14, 1, 1'b0);
    idle = 1'b1;
    #1 check(name, quench && normal && code == 5'd14 && flag, "idle did not quench at once");
    repeat (20) begin
      @(posedge clk);
      #1 check(name, quench && normal && code == 5'd14 && flag && !kick && !det_en && !sample
               && !strobe, "idle changed more than quench with the clock running");
    end
    clk_on = 1'b0;
    #100 idle = 1'b0;
    #1 check(name, !quench && normal && code == 5'd14 && flag, "idle falling, clock stopped");
    #50 idle = 1'b1;
    #1 check(name, quench && normal && code == 5'd14 && flag && !kick && !det_en && !sample
             && !strobe, "idle rising, clock stopped");
    idle = 1'b0;
    #1 check(name, !quench && code == 5'd14 && flag, "idle falling after the clock stopped");
    // idle from reset, no search: code 0, normal mode
    #5 rst_n = 1'b0; #25 rst_n = 1'b1;
    idle = 1'b1;
    #1 check(name, quench && normal && code == 5'd0 && !flag && !kick && !det_en && !sample
             && !strobe, "idle after reset");
    idle = 1'b0;
    #1 check(name, !quench && normal && code == 5'd0, "idle falling after reset");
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
      run_case(name, on, ec, ef, 1'b0);
      run_case({name, "_idle"}, on, ec, ef, 1'b1);
    end
    $fclose(fd);
    idle_normal();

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
    // idle under load, clock stopped: quench with code_in held, nothing else
    idle = 1'b1;
    #1 check("idle_load", quench && code == 5'd7 && normal && !flag && !kick && !det_en && !sample
             && !strobe, "idle under load did not quench alone");
    code_in = 5'd21;
    #1 check("idle_load", quench && code == 5'd21, "code does not follow code_in under idle");
    idle = 1'b0;
    #1 check("idle_load", !quench && code == 5'd21 && normal, "idle falling under load");
    code_in = 5'd7;
    // load during a running search stops it and holds code_in
    load = 1'b0; onset = 9; clk_on = 1'b1; test_en = 1'b1;
    #500 load = 1'b1;
    #1 check("load_in_search", code == 5'd7 && normal && !quench && !strobe,
             "load did not take over a running search");
    #200 check("load_in_search", code == 5'd7 && normal, "search resumed under load");
    // idle rising under load in test mode (test_en still 1): quench with code_in, no trial
    idle = 1'b1;
    #1 check("idle_load_in_search", quench && code == 5'd7 && normal && !kick && !det_en
             && !sample && !strobe, "idle under load in test mode did not quench alone");
    #200 check("idle_load_in_search", quench && code == 5'd7 && normal && !kick,
               "idle under load did not hold");
    idle = 1'b0;
    #1 check("idle_load_in_search", !quench && code == 5'd7 && normal, "idle falling under load");
    // load rising in mid-search with idle already 1 (ignored until then): quench and code_in at
    // once, with no clock edge
    load = 1'b0; test_en = 1'b0; code_in = 5'd11;
    #100 idle = 1'b1; test_en = 1'b1;
    #500 check("idle_load_in_search", !normal, "the search did not start under idle");
    load = 1'b1;
    #1 check("idle_load_in_search", quench && code == 5'd11 && normal && !kick && !det_en
             && !sample && !strobe, "load in mid-search under idle did not quench at once");
    idle = 1'b0;
    #1 check("idle_load_in_search", !quench && code == 5'd11 && normal, "idle falling under load");
    load = 1'b0; test_en = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end
endmodule
