// Reset test of the sequencer: no output bit may be unknown (x or z) once reset has been applied
// and the inputs driven. Two instances start from power-up with every input x, the clock too:
//   u_run    rst_n falls first, then the other inputs are driven, the clock starts at 50 MHz
//            during reset, reset is released between edges; then the input combinations a user
//            meets: test_en 0 and 1, load 0 and 1 with code_in driven, idle 0 and 1 (normal
//            mode, under load, through a search), cmp held at 0, held at 1 and from a
//            behavioural plant, load during a search, and a reset in mid-search.
//   u_fused  the fused-code part: load 1 with code_in driven, idle 0 then 1 and back, the clock
//            never driven (x).
// Every output bit of both is checked a quarter period after each clock edge, and 1 ns after
// each reset edge and input change: an x or z bit at a check point counts one unknown and is
// named (instance.signal[bit], time). The power-up state before the inputs are driven is shown
// and not counted. Prints the number of check points and "unknowns = N" last; ends with $finish.
`timescale 1ns / 1ps
module tb_reset;
  localparam realtime HALF = 10.0;  // 50 MHz clock

  // every input starts unknown (logic initialises to x)
  logic clk, rst_n, test_en, cmp, load, idle;
  logic [4:0] code_in;
  logic clk_f, test_en_f, cmp_f, load_f, idle_f;
  logic [4:0] code_in_f;

  logic [4:0] code, code_f;
  logic normal, quench, kick, det_en, sample, strobe, flag;
  logic normal_f, quench_f, kick_f, det_en_f, sample_f, strobe_f, flag_f;

  sikar_seq u_run (
      .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp), .load(load), .code_in(code_in),
      .idle(idle), .code(code), .normal(normal), .quench(quench), .kick(kick), .det_en(det_en),
      .sample(sample), .strobe(strobe), .flag(flag)
  );
  sikar_seq u_fused (
      .clk(clk_f), .rst_n(rst_n), .test_en(test_en_f), .cmp(cmp_f), .load(load_f),
      .code_in(code_in_f), .idle(idle_f), .code(code_f), .normal(normal_f), .quench(quench_f), .kick(kick_f),
      .det_en(det_en_f), .sample(sample_f), .strobe(strobe_f), .flag(flag_f)
  );

  int unknowns = 0;      // output bits seen x or z at counted check points
  int points = 0;        // counted check points
  int bits_checked = 0;
  bit counting = 1'b0;   // set once reset is applied and the inputs are driven
  bit clocked = 1'b0;    // edge-driven check points on
  bit plant_on = 1'b0;
  int onset = 13;
  string phase = "power-up";

  // behavioural plant for u_run: decides while strobe is high (code at or above the onset
  // oscillates), holds otherwise, as the comparator's latch does
  always @(posedge strobe) if (plant_on) #1 cmp = (int'(code) >= onset);

  // one output vector: each bit x or z counts one unknown when counting
  task automatic check_bits(string name, logic [4:0] v, int width, inout int seen);
    for (int i = 0; i < width; i++) begin
      bits_checked += counting;
      if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
        seen++;
        if (counting) begin
          unknowns++;
          if (width > 1) $display("unknown %s[%0d] (%b) at %0.1f ns (%s)", name, i, v[i], $realtime, phase);
          else $display("unknown %s (%b) at %0.1f ns (%s)", name, v[i], $realtime, phase);
        end
      end
    end
  endtask

  task automatic check_all();
    int seen = 0;
    check_bits("u_run.code", code, 5, seen);
    check_bits("u_run.normal", normal, 1, seen);
    check_bits("u_run.quench", quench, 1, seen);
    check_bits("u_run.kick", kick, 1, seen);
    check_bits("u_run.det_en", det_en, 1, seen);
    check_bits("u_run.sample", sample, 1, seen);
    check_bits("u_run.strobe", strobe, 1, seen);
    check_bits("u_run.flag", flag, 1, seen);
    check_bits("u_fused.code", code_f, 5, seen);
    check_bits("u_fused.normal", normal_f, 1, seen);
    check_bits("u_fused.quench", quench_f, 1, seen);
    check_bits("u_fused.kick", kick_f, 1, seen);
    check_bits("u_fused.det_en", det_en_f, 1, seen);
    check_bits("u_fused.sample", sample_f, 1, seen);
    check_bits("u_fused.strobe", strobe_f, 1, seen);
    check_bits("u_fused.flag", flag_f, 1, seen);
    if (counting) points++;
    else $display("%0.1f ns (%s): %0d of 24 output bits unknown, not counted", $realtime, phase, seen);
  endtask

  // check points a quarter period after each edge of u_run's clock: clear of the edge and of
  // the input changes, which are made on the falling edge
  always @(posedge clk) if (clocked) #(HALF / 2) check_all();
  always @(negedge clk) if (clocked) #(HALF / 2) check_all();

  // u_run's clock: unknown until 40 ns, then 50 MHz
  initial begin
    #40 clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  task automatic cycles(int n);
    repeat (n) @(negedge clk);
  endtask

  // an input change on the falling edge, checked 1 ns later (the load override has no clock)
  task automatic settle(string p);
    phase = p;
    #1 check_all();
  endtask

  // test mode until the search is over, then back to normal mode
  task automatic search(string p, int n);
    test_en = 1'b1;
    settle(p);
    cycles(n);
    test_en = 1'b0;
    settle({p, ", test_en back to 0"});
    cycles(5);
  endtask

  initial begin
    // power-up: all inputs and both clocks unknown
    #10 check_all();
    // reset first, the other inputs still unknown
    #10 rst_n = 1'b0;
    phase = "reset, other inputs unknown";
    #1 check_all();
    // the other inputs driven, reset held, clocks still unknown
    #9 test_en = 1'b0; cmp = 1'b0; load = 1'b0; code_in = 5'b10110; idle = 1'b0;
    test_en_f = 1'b0; cmp_f = 1'b0; load_f = 1'b1; code_in_f = 5'b01101; idle_f = 1'b0;
    counting = 1'b1;
    phase = "at reset, inputs driven, clock unknown";
    #1 check_all();
    // u_run's clock starts at 50 MHz during reset (first rising edge at 50 ns)
    #9 clocked = 1'b1;
    phase = "at reset, clock running";
    #1 check_all();
    cycles(3);
    // release between edges
    #5 rst_n = 1'b1;
    settle("after reset release");
    cycles(10);

    settle("normal mode, test_en 0, load 0");
    cycles(10);
    load = 1'b1;
    settle("load 1, code_in 10110");
    cycles(5);
    code_in = 5'b01001;
    settle("load 1, code_in 01001");
    cycles(5);
    load = 1'b0;
    settle("load back to 0");
    cycles(5);

    // idle in normal mode, under load (both parts), then back to 0
    idle = 1'b1;
    idle_f = 1'b1;
    settle("idle 1 in normal mode");
    cycles(5);
    load = 1'b1;
    settle("idle 1, load 1");
    cycles(5);
    load = 1'b0;
    settle("idle 1, load back to 0");
    cycles(5);
    idle = 1'b0;
    idle_f = 1'b0;
    settle("idle back to 0");
    cycles(5);

    search("search, cmp held at 0", 70);
    cmp = 1'b1;
    search("search, cmp held at 1", 80);
    plant_on = 1'b1;
    search("search, cmp from the plant (onset 13)", 70);
    idle = 1'b1;
    search("search under idle 1, cmp from the plant (onset 13)", 70);
    idle = 1'b0;
    settle("idle back to 0 after the search");
    cycles(5);

    // test mode requested under load, then load released: the search starts
    load = 1'b1;
    test_en = 1'b1;
    settle("test_en 1 under load");
    cycles(20);
    load = 1'b0;
    settle("test_en 1, load released");
    cycles(70);
    test_en = 1'b0;
    settle("test_en back to 0");
    cycles(5);

    // load in the middle of a search
    test_en = 1'b1;
    settle("search before load");
    cycles(25);
    code_in = 5'b11011;
    load = 1'b1;
    settle("load 1 in mid-search");
    cycles(10);
    load = 1'b0;
    settle("load released in test mode");
    cycles(70);
    test_en = 1'b0;
    settle("test_en back to 0");
    cycles(5);

    // reset in the middle of a search, off the clock edges, test_en held 1 through it
    onset = 6;
    test_en = 1'b1;
    settle("search before reset");
    cycles(30);
    #3 rst_n = 1'b0;
    settle("reset in mid-search");
    cycles(3);
    #4 rst_n = 1'b1;
    settle("release in test mode");
    cycles(70);
    test_en = 1'b0;
    settle("test_en back to 0");
    cycles(10);

    clocked = 1'b0;
    #(4 * HALF);
    $display("check points: %0d, output bits checked: %0d", points, bits_checked);
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
