// sikar_seq: Sikar's trim sequencer (test mode) and code holder (normal mode).
// Test mode: a successive-approximation search for the lowest DAC code that oscillates, one step
// of 8 cycles a trial (quench and sample, kick, 5 cycles of wait, strobe); the result is the
// largest quiet code + 1, with flag = 0 when no code or code 0 oscillates (no wrap). Then normal.
// load = 1 puts code_in on code in normal mode with no clock edge (fused code at power-up).
// idle = 1 in normal mode (normal = 1, a loaded code too) quenches the pairs, quench = 1, with no
// clock edge and nothing else changed: the code is held, flag kept, the test outputs stay 0. The
// tails are then steered off both pairs, which leaves two passive resonators (for a port that
// may be left unterminated). idle is ignored during a search, so a trim is never disturbed.
// Reset: code 0, normal mode.
`timescale 1ns / 1ps
module sikar_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       cmp,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       idle,
    output logic [4:0] code,
    output logic       normal,
    output logic       quench,
    output logic       kick,
    output logic       det_en,
    output logic       sample,
    output logic       strobe,
    output logic       flag
);
  localparam int unsigned STEP_CYCLES = 8;

  typedef enum logic [2:0] {
    S_IDLE  = 3'd0,  // normal mode, waiting for test_en
    S_PREP  = 3'd1,  // detector biased, tails quenched: one idle step
    S_TRIAL = 3'd2,  // SAR trials, bit 4 down to bit 0
    S_ZERO  = 3'd3,  // extra trial of code 0 when the search ended at r = 0
    S_FINAL = 3'd4,  // one quench cycle with the final code
    S_DONE  = 3'd5   // normal mode after a search, until test_en falls
  } state_t;

  state_t     state, state_n;
  logic [2:0] cyc, cyc_n;          // cycle within a step
  logic [2:0] bit_idx, bit_idx_n;  // SAR bit under trial
  logic [4:0] r, r_n;              // largest non-oscillating code so far
  logic [4:0] code_q, code_n;      // code driven to the DAC
  logic       flag_q, flag_n;
  logic       normal_q, normal_n;
  // Step outputs are registered (decoded from the next state), so that no decoding
  // glitch reaches the analog blocks.
  logic       quench_q, kick_q, det_en_q, sample_q, strobe_q;
  // idle may quench: normal mode, widened by one cycle at each end of a search (the first PREP
  // cycle, and FINAL), where quench_q is 1 anyway, so that it never changes on the same edge
  // as quench_q in the other direction.
  logic       idle_ok_q;

  wire  [4:0] trial = r | (5'd1 << bit_idx);
  wire        last_cycle = (cyc == 3'(STEP_CYCLES - 1));
  wire  [4:0] r_keep = cmp ? r : trial;  // r after this trial (cmp = 1: oscillates)

  always_comb begin
    state_n   = state;
    cyc_n     = cyc;
    bit_idx_n = bit_idx;
    r_n       = r;
    code_n    = code_q;
    flag_n    = flag_q;
    normal_n  = normal_q;
    if (load) begin
      // A held code: any search is abandoned and normal mode kept.
      state_n  = S_IDLE;
      cyc_n    = '0;
      normal_n = 1'b1;
    end else begin
      case (state)
        S_IDLE: begin
          cyc_n = '0;
          if (test_en) begin
            state_n   = S_PREP;
            normal_n  = 1'b0;
            flag_n    = 1'b0;
            r_n       = '0;
            bit_idx_n = 3'd4;
            code_n    = 5'b10000;  // the first trial's code: the bias settles during PREP
          end
        end
        S_PREP: begin
          cyc_n = cyc + 3'd1;
          if (last_cycle) begin
            state_n = S_TRIAL;
            cyc_n   = '0;
          end
        end
        S_TRIAL: begin
          cyc_n = cyc + 3'd1;
          if (last_cycle) begin
            cyc_n = '0;
            r_n   = r_keep;
            if (bit_idx != 3'd0) begin
              bit_idx_n = bit_idx - 3'd1;
              code_n    = r_keep | (5'd1 << (bit_idx - 3'd1));
            end else if (r_keep == 5'd31) begin
              code_n  = 5'd31;  // nothing oscillates: no wrap
              flag_n  = 1'b0;
              state_n = S_FINAL;
            end else if (r_keep == 5'd0) begin
              code_n  = 5'd0;   // code 0 was never tried: try it once more
              state_n = S_ZERO;
            end else begin
              code_n  = r_keep + 5'd1;
              flag_n  = 1'b1;
              state_n = S_FINAL;
            end
          end
        end
        S_ZERO: begin
          cyc_n = cyc + 3'd1;
          if (last_cycle) begin
            cyc_n   = '0;
            code_n  = cmp ? 5'd0 : 5'd1;
            flag_n  = ~cmp;
            state_n = S_FINAL;
          end
        end
        S_FINAL: begin
          normal_n = 1'b1;
          state_n  = S_DONE;
        end
        S_DONE: begin
          if (!test_en) state_n = S_IDLE;
        end
        default: state_n = S_IDLE;
      endcase
    end
  end

  wire in_step_n = (state_n == S_TRIAL) || (state_n == S_ZERO);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      cyc      <= '0;
      bit_idx  <= 3'd4;
      r        <= '0;
      code_q   <= '0;
      flag_q   <= 1'b0;
      normal_q <= 1'b1;
      quench_q <= 1'b0;
      kick_q   <= 1'b0;
      det_en_q <= 1'b0;
      sample_q <= 1'b0;
      strobe_q <= 1'b0;
      idle_ok_q <= 1'b1;
    end else begin
      state    <= state_n;
      cyc      <= cyc_n;
      bit_idx  <= bit_idx_n;
      r        <= r_n;
      code_q   <= code_n;
      flag_q   <= flag_n;
      normal_q <= normal_n;
      det_en_q <= (state_n == S_PREP) || in_step_n;
      quench_q <= (state_n == S_PREP) || (state_n == S_FINAL) || (in_step_n && cyc_n == 3'd0);
      sample_q <= (state_n == S_PREP) || (in_step_n && cyc_n == 3'd0);
      kick_q   <= in_step_n && (cyc_n == 3'd1);
      strobe_q <= in_step_n && (cyc_n == 3'(STEP_CYCLES - 1));
      idle_ok_q <= (state == S_IDLE) || (state_n == S_IDLE) || (state_n == S_FINAL)
                   || (state_n == S_DONE);
    end
  end

  // Outputs: load overrides at once, with no clock edge. load and idle are static levels (a
  // fuse, the chip's control) and pass through one AND-OR gate each; every other term is a
  // register, so no decoding glitch reaches the die. idle = 1 holds quench at 1 wherever
  // idle_ok_q or load is 1 (a reset in mid-search may glitch it once: that search is void).
  always_comb begin
    code   = load ? code_in : code_q;
    normal = load ? 1'b1 : normal_q;
    flag   = load ? 1'b0 : flag_q;
    det_en = !load && det_en_q;
    quench = (!load && quench_q) || (idle && (load || idle_ok_q));
    sample = !load && sample_q;
    kick   = !load && kick_q;
    strobe = !load && strobe_q;
  end
endmodule
