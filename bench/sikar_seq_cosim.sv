// Bench-side wrapper of the sequencer for ngspice's d_cosim (Icarus): one input vector and
// one output vector, so that the bit order in the deck is fixed by this file alone.
//   din  = {idle, code_in[4:0], load, cmp, test_en, rst_n, clk}    (din[0] = clk)
//   dout = {flag, strobe, sample, det_en, kick, quench, normal, code[4:0]}  (dout[0] = code[0])
// An adc_bridge gives an unknown (X) while its input is between its thresholds, so a rising
// clock arrives as 0 -> X -> 1: two posedges in Verilog. Each input is therefore taken as 1 only
// when it is a clean 1 (X counts as 0), which leaves one edge per transition.
`timescale 1ns / 1ps
module sikar_seq_cosim (
    input  wire [10:0] din,
    output wire [11:0] dout
);
  wire [10:0] din_c;
  genvar i;
  generate
    for (i = 0; i < 11; i++) begin : g_clean
      assign din_c[i] = (din[i] === 1'b1);
    end
  endgenerate

  sikar_seq u_seq (
      .clk    (din_c[0]),
      .rst_n  (din_c[1]),
      .test_en(din_c[2]),
      .cmp    (din_c[3]),
      .load   (din_c[4]),
      .code_in(din_c[9:5]),
      .idle   (din_c[10]),
      .code   (dout[4:0]),
      .normal (dout[5]),
      .quench (dout[6]),
      .kick   (dout[7]),
      .det_en (dout[8]),
      .sample (dout[9]),
      .strobe (dout[10]),
      .flag   (dout[11])
  );
endmodule
