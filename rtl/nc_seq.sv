`timescale 1ns / 1ps

// Sequencer of the loop: start-up, band search, ratio steps and re-banks.
// Each search trial sets its codes and releases the ring and the MMD on one
// reference edge, stops them after its window, and reads the sign from the fb
// count on the edge two cycles later, which starts the next trial. The trial
// runs the MMD at a modulus that puts a counted fb edge exactly on the reading
// edge for a DCO at N times the reference, so the MMD's first-edge offset
// drops out of the sign. Trials at the next band and at a shifted threshold
// give the band step and the fine gain, from which the start code, every
// ratio step and every re-bank are predicted.
module nc_seq #(
    parameter int WARMUP        = 16,
    parameter real FIRST_EDGE   = 15.5,
    parameter int RESTART_DELAY = 70,
    parameter int BAND_STEP     = 64,
    parameter int FINE_GAIN     = 8333,
    parameter int FINE_BEND     = 1450,
    parameter int START_BEND    = 1296
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        preset,
    input  logic [7:0]  preset_band,
    input  logic [8:0]  preset_fine,
    input  logic [1:0]  preset_gear,
    input  logic [4:0]  target,
    input  logic        reacquire,
    input  logic        restart,
    input  logic        cal_fail_event,
    input  logic        lock,
    input  logic        tracking,
    input  logic [8:0]  fine,
    input  logic [5:0]  fb_seen,

    output logic        iref_en,
    output logic        ring_run,
    output logic        realign,
    output logic        run,
    output logic [7:0]  band,
    output logic [3:0]  ratio,
    output logic        load,
    output logic [8:0]  load_fine,
    output logic [1:0]  load_class,
    output logic        step,
    output logic        nudge,
    output logic signed [9:0] nudge_lsb,
    output logic [9:0]  nudge_error,
    output logic        word_jump,
    output logic        search_fail,
    output logic [8:0]  band_step,
    output logic [15:0] fine_gain
);

  localparam logic [1:0] CLASS_ACQ    = 2'd0;
  localparam logic [1:0] CLASS_SECOND = 2'd3;

  // Trial plans. A plan {window, m, modulus - 16} reads the trial as fast when
  // fb edge m (counted from 0) has come by the window-th reference edge after
  // the release, with the MMD at the given modulus after its first edge. At
  // exactly N times the reference, FIRST_EDGE + m * modulus = N * window DCO
  // periods put that edge on the reading edge. FIRST_EDGE counts DCO periods
  // from the ring's start to the first fb edge and may hold a fraction, which
  // the plans round and the thresholds keep. RESTART_DELAY (1/4096 of a
  // reference cycle) is the fixed delay of the ring start and fb path.
  localparam real DELAY = real'(RESTART_DELAY) / 4096.0;
  localparam int  EDGES = int'(FIRST_EDGE);

  function automatic int plan_exact(input int n, input int window, input int k);
    int r;
    plan_exact = -1;
    r = n * window + k - EDGES;
    for (int modulus = 31; modulus >= 16; modulus--)
      if (plan_exact < 0 && r >= 0 && r % modulus == 0 && r / modulus < 48)
        plan_exact = (window << 10) | ((r / modulus) << 4) | (modulus - 16);
  endfunction

  // DCO frequency over N times the reference at which a plan reads fast
  function automatic real threshold(input int n, input int plan);
    threshold = (FIRST_EDGE + real'(((plan >> 4) & 63) * ((plan & 15) + 16)))
              / (real'(n) * (real'(plan >> 10) - DELAY));
  endfunction

  function automatic real distance(input real a, input real b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  // the plan of a window whose threshold lies nearest N times the reference
  function automatic int plan_near(input int n, input int window);
    int candidate;
    plan_near = -1;
    for (int k = -4; k <= 4; k++) begin
      candidate = plan_exact(n, window, k);
      if (candidate >= 0 && (plan_near < 0
          || distance(threshold(n, candidate), 1.0) < distance(threshold(n, plan_near), 1.0) - 1.0e-9))
        plan_near = candidate;
    end
  endfunction

  // Threshold 1.1 to 1.9% of f above (sign 1) or below the base plan's, for
  // the fine gain, in the shortest window that has one. The shift must stay
  // under 255 fine LSB at the smallest LSB, 0.8e-4 of f.
  function automatic int plan_shift(input int n, input int sign, input int base);
    int candidate;
    real shift;
    plan_shift = -1;
    for (int window = 4; window <= 8; window++)
      for (int k = -8; k <= 8; k++) begin
        candidate = plan_exact(n, window, k);
        if (candidate >= 0) begin
          shift = real'(sign) * (threshold(n, candidate) - threshold(n, base));
          if (plan_shift < 0 && shift >= 0.011 && shift <= 0.019)
            plan_shift = candidate;
        end
      end
  endfunction

  // The start codes run faster over the three alignment cycles by the time
  // that the restart delay and the rounded part of FIRST_EDGE leave, in units
  // of the learned fine gain (Q16), so that the loop starts in phase.
  function automatic int lead(input int n);
    lead = int'((DELAY + (FIRST_EDGE - real'(EDGES)) / real'(n)) / (3.0 - DELAY) * 65536.0);
  endfunction

  // tables over N = 16..24
  localparam int PW = 15;

  logic [9*PW-1:0] plan2_table, plan4_table, up_table, down_table;
  logic [9*20-1:0] eps_table;
  logic [9*18-1:0] inv_up_table, inv_down_table, ln_table;
  logic [9*10-1:0] align_table;
  logic [9*12-1:0] lead_table;

  for (genvar i = 0; i < 9; i++) begin : g_plan
    localparam int N      = 16 + i;
    localparam int PLAN2  = plan_near(N, 2);
    localparam int PLAN4  = plan_near(N, 4);
    localparam int UP     = plan_shift(N, 1, PLAN4);
    localparam int DOWN   = plan_shift(N, -1, PLAN4);
    localparam int ALIGN1 = (3 * N - EDGES) / 2;
    localparam int ALIGN2 = 3 * N - EDGES - ALIGN1;

    initial
      if (PLAN2 < 0 || PLAN4 < 0 || UP < 0 || DOWN < 0
          || ALIGN1 < 16 || ALIGN2 > 31)
        $fatal(1, "no trial plan for N = %0d with FIRST_EDGE = %f", N, FIRST_EDGE);

    assign plan2_table[i*PW +: PW]  = PW'(PLAN2);
    assign plan4_table[i*PW +: PW]  = PW'(PLAN4);
    assign up_table[i*PW +: PW]     = PW'(UP);
    assign down_table[i*PW +: PW]   = PW'(DOWN);
    assign eps_table[i*20 +: 20]    = 20'(int'((threshold(N, PLAN4) - 1.0) * 1048576.0));
    assign inv_up_table[i*18 +: 18] = 18'(int'(256.0 / (threshold(N, UP) - threshold(N, PLAN4))));
    assign inv_down_table[i*18 +: 18] = 18'(int'(256.0 / (threshold(N, PLAN4) - threshold(N, DOWN))));
    assign ln_table[i*18 +: 18]     = 18'(int'($ln(real'(N)) * 65536.0));
    assign align_table[i*10 +: 10]  = {5'(ALIGN1 - 16), 5'(ALIGN2 - 16)};
    assign lead_table[i*12 +: 12]   = 12'(lead(N));
  end

  // state
  typedef enum logic [3:0] {
    OFF, WARM, SETUP, TRIAL, SYNC, DECIDE, LEARN_GAIN, LEARN_BEND, LEARN_START,
    PICK, RELEASE, ALIGN, ALIGN_LAST, ALIGN_END, RUN, FAIL
  } state_t;

  typedef enum logic [2:0] {
    P_BAND, P_ABOVE, P_CHECK, P_FINE, P_STEP, P_GAIN
  } phase_t;

  state_t state;
  phase_t phase;

  localparam int CW = $clog2(WARMUP);
  logic [CW-1:0] warm_count;

  logic [4:0] n_now;
  logic [3:0] index;

  assign index = 4'(n_now - 5'd16);

  function automatic logic [PW-1:0] entry(input logic [9*PW-1:0] table_bits, input logic [3:0] at);
    entry = table_bits[at*PW +: PW];
  endfunction

  // trial bookkeeping
  logic [PW-1:0] plan;
  logic [4:0]    window_count;
  logic [5:0]    base;
  logic [3:0]    bit_index;
  logic [8:0]    acc;
  logic [8:0]    trial;
  logic          keep_fast;

  logic [7:0]    found_band;
  logic [8:0]    fine_found;
  logic [8:0]    step_lsb;
  logic [8:0]    shift_lsb;
  logic          step_slower;
  logic          shift_up;

  logic [5:0] counted;
  logic       fast;
  logic       keep;
  logic [8:0] acc_next;

  assign counted  = fb_seen - base;
  assign fast     = counted >= 6'(plan[9:4]) + 6'd1;
  assign keep     = keep_fast ? fast : !fast;
  assign acc_next = keep ? trial : acc;

  // learned figures and the start codes
  logic [15:0] gain;
  logic [8:0]  bstep;
  logic signed [11:0] start_fine;
  logic [7:0]  start_band;

  assign fine_gain = gain;

  function automatic logic [8:0] clamp_fine(input logic signed [11:0] value);
    clamp_fine = (value < 0) ? 9'd0 : (value > 12'sd511) ? 9'd511 : value[8:0];
  endfunction

  logic signed [11:0] lead_lsb;
  logic signed [28:0] lead_product;
  logic               seeded;
  logic               handover;

  assign lead_product = 29'($signed({1'b0, gain})) * 29'($signed(lead_table[index*12 +: 12]));
  assign lead_lsb     = 12'(lead_product >>> 16);

  // the filter loads each trial's fine code on the edge that sets its band
  logic       trials_done;
  logic [8:0] next_fine;

  always_comb begin
    load       = 1'b0;
    load_fine  = 9'd256;
    load_class = CLASS_ACQ;
    if (state == WARM && warm_count == CW'(WARMUP - 1)) begin
      load       = 1'b1;
      load_fine  = preset ? preset_fine : 9'd256;
      load_class = preset ? preset_gear : CLASS_ACQ;
    end else if (state == DECIDE && !trials_done) begin
      load      = 1'b1;
      load_fine = next_fine;
    end else if (state == PICK && !preset) begin
      load       = 1'b1;
      load_fine  = clamp_fine(start_fine - lead_lsb);
      load_class = CLASS_SECOND;
    end else if (state == ALIGN_END && seeded) begin
      load       = 1'b1;
      load_fine  = clamp_fine(start_fine);
      load_class = CLASS_SECOND;
    end
  end

  // next trial after a decision
  logic [7:0] next_trial_band;
  logic       next_keep_fast;
  logic [3:0] next_bit;
  phase_t     next_phase;
  logic [8:0] next_acc;
  logic [8:0] next_trial;
  logic       fail_now;
  logic [7:0] band_result;

  function automatic logic [8:0] offset_fine(input logic [8:0] from, input logic [8:0] by, input logic down);
    logic signed [10:0] value;
    value = down ? 11'($signed({2'b0, from})) - 11'($signed({2'b0, by}))
                 : 11'($signed({2'b0, from})) + 11'($signed({2'b0, by}));
    offset_fine = (value < 0) ? 9'd0 : (value > 11'sd511) ? 9'd511 : value[8:0];
  endfunction

  always_comb begin
    trials_done     = 1'b0;
    fail_now        = 1'b0;
    next_phase      = phase;
    next_bit        = bit_index - 4'd1;
    next_acc        = acc_next;
    next_trial      = acc_next | (9'd1 << (bit_index - 4'd1));
    next_keep_fast  = keep_fast;
    next_trial_band = band;
    next_fine       = 9'd256;
    band_result     = found_band;

    case (phase)
      P_BAND: begin
        next_trial_band = next_trial[7:0];
        if (bit_index == 4'd0) begin
          // redundant trial one code slower
          next_phase      = P_ABOVE;
          next_trial_band = (acc_next[7:0] == 8'd255) ? 8'd255 : acc_next[7:0] + 8'd1;
        end
      end
      P_ABOVE: begin
        // fast one code slower: the search stopped short, so check one further
        next_phase      = P_CHECK;
        next_trial_band = fast ? ((band == 8'd255) ? 8'd255 : band + 8'd1) : found_band;
      end
      P_CHECK: begin
        // the last band read fast, or the one below it is taken
        band_result     = fast ? band : band - 8'd1;
        fail_now        = !fast && band == 8'd0;
        next_phase      = P_FINE;
        next_bit        = 4'd8;
        next_acc        = 9'd0;
        next_trial      = 9'd256;
        next_keep_fast  = 1'b1;
        next_trial_band = band_result;
        next_fine       = 9'd256;
      end
      P_FINE: begin
        next_fine = next_trial;
        if (bit_index == 4'd0) begin
          fail_now   = acc_next == 9'd0 || acc_next == 9'd511;
          next_phase = P_STEP;
          next_bit   = 4'd7;
          next_acc   = 9'd0;
          next_trial = 9'd128;
          // the neighbour band whose fine code lies towards the middle
          if ((acc_next >= 9'd256 && found_band != 8'd255) || found_band == 8'd0) begin
            next_trial_band = found_band + 8'd1;
            next_keep_fast  = 1'b0;
            next_fine       = offset_fine(acc_next, 9'd128, 1'b1);
          end else begin
            next_trial_band = found_band - 8'd1;
            next_keep_fast  = 1'b1;
            next_fine       = offset_fine(acc_next, 9'd128, 1'b0);
          end
        end
      end
      P_STEP: begin
        next_fine = offset_fine(fine_found, next_trial, step_slower);
        if (bit_index == 4'd0) begin
          next_phase      = P_GAIN;
          next_bit        = 4'd7;
          next_acc        = 9'd0;
          next_trial      = 9'd128;
          next_trial_band = found_band;
          next_keep_fast  = fine_found < 9'd256;
          next_fine       = offset_fine(fine_found, 9'd128, fine_found >= 9'd256);
        end
      end
      P_GAIN: begin
        next_fine = offset_fine(fine_found, next_trial, shift_up);
        if (bit_index == 4'd0)
          trials_done = 1'b1;
      end
      default: ;
    endcase
  end

  // Plan of the next trial. Every trial from band bit 5 on reads against the
  // threshold of the fine trials, so that the band found, its check and the
  // fine crossing agree to a band code. The two top bits can take the shorter
  // plan, whose threshold differs by less than a band code.
  function automatic logic [PW-1:0] plan_for(input phase_t p, input logic [3:0] b, input logic [3:0] at,
                                             input logic up,
                                             input logic [9*PW-1:0] t2, input logic [9*PW-1:0] t4,
                                             input logic [9*PW-1:0] tu, input logic [9*PW-1:0] td);
    case (p)
      P_BAND:                          plan_for = (b >= 4'd6) ? entry(t2, at) : entry(t4, at);
      P_ABOVE, P_CHECK, P_FINE, P_STEP: plan_for = entry(t4, at);
      default:                         plan_for = up ? entry(tu, at) : entry(td, at);
    endcase
  endfunction

  logic [PW-1:0] next_plan;

  assign next_plan = plan_for(next_phase, next_bit, index, fine_found >= 9'd256,
                              plan2_table, plan4_table, up_table, down_table);

  // learned figures
  logic [8:0]  shift_span;
  logic [17:0] inverse;
  logic [25:0] gain_product;

  assign shift_span   = shift_up ? shift_lsb + 9'd1 : shift_lsb;
  assign inverse      = shift_up ? inv_up_table[index*18 +: 18] : inv_down_table[index*18 +: 18];
  assign gain_product = 26'(shift_span) * 26'(inverse);

  // Start code: the crossing found, moved by the fine trials' offset from
  // exactly N times the reference (up to 0.36% of f, 45 LSB). The fine step
  // grows with the code. In the fitted laws of every corner the period's step
  // grows by 1.5e-3 of itself a code, so the frequency's step grows by 1.14
  // to 1.34e-3 over fine LSB of 1.8 to 0.8e-4, and START_BEND (2^-20) takes
  // the middle. The gain learned over the shifted trials would leave up to
  // 4 LSB at N = 16, so it is moved to the middle of the offset itself, by the
  // distance between that and the middle of the shifted trials (offsets and
  // distance in 1/16 LSB).
  logic signed [36:0] correction;
  logic signed [15:0] start_offset;
  logic signed [15:0] shift_reach;
  logic signed [15:0] bend_distance;
  logic signed [39:0] bend_product;
  logic signed [15:0] bend;
  logic signed [11:0] fine_start;

  assign correction    = 37'($signed({1'b0, gain})) * 37'($signed(eps_table[index*20 +: 20]));
  assign shift_reach   = shift_up ? -16'($signed({3'd0, shift_span, 4'd0}))
                                  : 16'($signed({3'd0, shift_span, 4'd0}));
  assign bend_distance = (shift_reach - start_offset) >>> 1;
  assign bend_product  = 40'(start_offset) * 40'(bend_distance) * 40'(START_BEND);
  assign bend          = 16'(bend_product >>> 24);
  // the crossing lies half a LSB above the last code that read fast
  assign fine_start    = 12'($signed({1'b0, fine_found})) + 12'((start_offset + bend + 16'sd16) >>> 4);

  // Commanded moves (ratio steps and re-banks) are worked out in u, the fine
  // code referred to code 256 with the bend of the fine LSB taken out:
  // u = d + FINE_BEND/2 * d^2 with d = fine - 256, so one u is one LSB at
  // code 256 wherever the code lies. The band part of a jump of J codes is
  // K * ln(1 + J * B / K), since the period grows linearly with the band code,
  // and the band step B is moved to the band each move lands on and refined
  // from the codes each ratio step settles at.
  logic [12:0] band_q4;
  logic [15:0] gain_u;
  logic [8:0]  band_whole;

  assign band_whole = (band_q4[12:4] == 9'd511) ? 9'd511 : band_q4[12:4] + 9'(band_q4[3]);
  assign band_step  = (state == RUN) ? band_whole : bstep;

  // fine window with 1.3 band steps of headroom, narrowed when a band step is
  // too large for it, so that a re-bank always lands inside
  logic [8:0] window_step;
  logic [9:0] headroom;
  logic [9:0] headroom_wide;
  logic [9:0] low_edge;
  logic [9:0] high_edge;

  assign window_step   = band_step;
  assign headroom_wide = 10'(window_step) + 10'((18'(window_step) * 18'd77) >> 8);
  assign headroom  = (2 * headroom_wide + 10'(window_step) + 10'd16 > 10'd511)
                   ? 10'((10'd495 - 10'(window_step)) >> 1) : headroom_wide;
  assign low_edge  = headroom;
  assign high_edge = 10'd511 - headroom;

  // move state, in sixteenths of a LSB unless named otherwise
  localparam logic [3:0] MOVE_RATIO = 4'd11;
  localparam logic [3:0] MOVE_APPLY = 4'd12;

  logic [3:0]  move_stage;
  logic        move_rebank;
  logic        move_down;
  logic [4:0]  n_next;
  logic        step_up;
  logic [8:0]  fine_before;
  logic [17:0] square;
  logic signed [35:0] change_product;
  logic signed [19:0] target_q4;
  logic signed [6:0]  jump;
  logic signed [19:0] jump_q4;
  logic signed [19:0] ratio_q16;
  logic signed [19:0] first_q4;
  logic signed [19:0] second_q4;
  logic signed [19:0] slope_q4;
  logic signed [19:0] curve_q4;
  logic signed [19:0] rest_q4;
  logic signed [19:0] code_q4;
  logic [12:0] landing_q4;
  logic signed [11:0] fine_after;
  logic [7:0]  band_after;
  logic [7:0]  quiet;
  logic        measured;
  logic        ready;

  logic signed [18:0] ln_target;
  logic signed [18:0] ln_now;

  assign ln_target = 19'(ln_table[4'(target - 5'd16)*18 +: 18]);
  assign ln_now    = 19'(ln_table[index*18 +: 18]);

  // 1 / K and 1 / B for the move, from a divider that runs whenever either changes
  logic [20:0] inverse_gain;
  logic [16:0] inverse_band;

  function automatic logic signed [19:0] bend_q4(input logic signed [10:0] half_lsb);
    // FINE_BEND/2 * d^2 in sixteenths, from d in halves of a LSB
    bend_q4 = 20'((36'(FINE_BEND) * 36'(22'(half_lsb) * 22'(half_lsb))) >>> 19);
  endfunction

  // band codes of the jump, rounded
  logic signed [37:0] quotient;

  assign quotient = (38'(target_q4) * 38'($signed({1'b0, inverse_band})) + 38'sd8388608) >>> 24;

  // one inverse step of u(d): d = u - FINE_BEND/2 * d^2
  logic signed [10:0] code_half;
  logic signed [19:0] code_next;

  assign code_half = 11'((((move_stage == 4'd8) ? rest_q4 : code_q4) + 20'sd4) >>> 3);
  assign code_next = rest_q4 - bend_q4(code_half);

  // The band part of a jump is good to a few LSB, plus what the band step
  // misses on every code of the jump. As the trials learned it, that is about
  // a LSB (27 against 29 LSB over a 22-code jump at ff left 47 LSB) and a
  // sixteenth of a band step for the bend of the bank, whose slope at ss
  // changed by a sixth across band 30 and left 66 LSB on a 4-code jump. Once
  // a settled step has refined it, half a LSB a code is left. A jump across a
  // change of band bits 7 to 5 can be off by the weight error of those
  // capacitors as well, up to half a band step. The filter gets the bound in
  // eighths of a LSB.
  logic [6:0]  jump_size;
  logic [19:0] plain_error;
  logic [19:0] carry_error;
  logic [19:0] step_error;
  logic        refined;

  assign jump_size   = jump[6] ? 7'(-jump) : 7'(jump);
  assign plain_error = refined ? 20'd32 + (20'(jump_size) << 2)
                               : 20'd32 + (20'(jump_size) << 3) + ((20'(jump_size) * 20'(band_q4)) >> 5);
  assign carry_error = (20'(band_q4) >> 2) > plain_error ? 20'(band_q4) >> 2 : plain_error;
  assign step_error  = (band_after[7:5] != band[7:5]) ? carry_error : plain_error;

  // refinement from a settled step
  logic        refine_pending;
  logic [1:0]  refine_stage;
  logic signed [6:0] refine_jump;
  logic [8:0]  refine_fine;
  logic [7:0]  refine_band;
  logic [17:0] refine_square;
  logic [17:0] refine_base;
  logic signed [19:0] refine_error;
  logic        tracking_last;

  // Re-banks, only once a band step has been measured, since after a preset
  // start the parameter can be half a band step off.
  logic moving;
  logic rebank_down;
  logic rebank_up;
  logic move_abort;
  logic step_start;
  logic rebank_start;

  assign moving       = (move_stage != 4'd0);
  assign move_abort   = state != RUN || cal_fail_event || reacquire || (restart && !lock);
  assign rebank_down  = 10'(fine) < low_edge && band != 8'd0;
  assign rebank_up    = 10'(fine) > high_edge && band != 8'd255;
  assign rebank_start = !move_abort && ready && !moving && refine_stage == 2'd0 && measured && quiet == 8'd0
                     && (rebank_down || rebank_up);
  assign step_start   = !move_abort && ready && !moving && refine_stage == 2'd0 && !rebank_start && lock
                     && target != n_now;

  // The lock detector's frequency word jumps when a re-bank lands or the band
  // step is refined. A ratio step jumps it too, but loss of lock is disarmed
  // then, and a step taken once the disarmed time has run out must still be
  // caught, so a step does not restart the windows.
  assign word_jump    = (state == RUN) && ((!move_abort && move_stage == MOVE_APPLY && move_rebank)
                                           || refine_stage == 2'd3);

  // nudges of the filter, on the edge that moves the band
  always_comb begin
    nudge       = 1'b0;
    nudge_lsb   = '0;
    nudge_error = 10'd32;
    if (state == RUN && !move_abort && move_stage == MOVE_APPLY) begin
      nudge       = 1'b1;
      nudge_lsb   = 10'(fine_after - 12'($signed({1'b0, fine_before})));
      nudge_error = move_rebank ? 10'd32 : (step_error > 20'd1023) ? 10'd1023 : 10'(step_error);
    end
  end

  // learned figures in u, taken over once the trials have given them
  logic [15:0] gain_seen;
  logic [8:0]  bstep_seen;
  logic        learned_seen;
  logic [2:0]  convert_stage;
  logic        gain_learned;
  logic signed [9:0]  gain_mid;
  logic signed [9:0]  step_mid;
  logic signed [20:0] gain_bend;
  logic signed [20:0] step_bend;

  // the trials read the gain from fine_found towards the middle and the band
  // step towards the neighbouring band's match, so each holds at the middle
  // of its span
  assign gain_learned = !preset && !(shift_span < 9'd8 || shift_span >= 9'd255);
  assign gain_mid     = 10'($signed({1'b0, fine_found})) - 10'sd256
                      + (shift_up ? -10'($signed({1'b0, shift_span >> 1})) : 10'($signed({1'b0, shift_span >> 1})));
  assign step_mid     = 10'($signed({1'b0, fine_found})) - 10'sd256
                      + (step_slower ? -10'($signed({1'b0, bstep >> 1})) : 10'($signed({1'b0, bstep >> 1})));

  logic [10:0] reciprocal_table [64];
  for (genvar j = 0; j < 64; j++) begin : g_reciprocal
    assign reciprocal_table[j] = (j == 0) ? 11'd0 : 11'(1024 / j);
  end

  // divider
  logic        divide_busy;
  logic        divide_gain;
  logic [4:0]  divide_count;
  logic [16:0] divide_rest;
  logic [15:0] divide_by;
  logic [20:0] divide_quotient;
  logic        need_gain;
  logic        need_band;
  logic [16:0] divide_shifted;

  assign divide_shifted = {divide_rest[15:0], 1'b0};
  assign ready = !need_gain && !need_band && !divide_busy && convert_stage == 3'd0
              && gain_seen == gain && bstep_seen == bstep && learned_seen;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      move_stage      <= '0;
      move_rebank     <= 1'b0;
      move_down       <= 1'b0;
      n_next          <= 5'd16;
      step_up         <= 1'b0;
      fine_before     <= '0;
      square          <= '0;
      change_product  <= '0;
      target_q4       <= '0;
      jump            <= '0;
      jump_q4         <= '0;
      ratio_q16       <= '0;
      first_q4        <= '0;
      second_q4       <= '0;
      slope_q4        <= '0;
      curve_q4        <= '0;
      rest_q4         <= '0;
      code_q4         <= '0;
      landing_q4      <= '0;
      fine_after      <= '0;
      band_after      <= '0;
      band_q4         <= 13'(BAND_STEP * 16);
      gain_u          <= 16'(FINE_GAIN);
      gain_seen       <= '0;
      bstep_seen      <= '0;
      learned_seen    <= 1'b0;
      convert_stage   <= '0;
      gain_bend       <= '0;
      step_bend       <= '0;
      inverse_gain    <= '0;
      inverse_band    <= '0;
      divide_busy     <= 1'b0;
      divide_gain     <= 1'b0;
      divide_count    <= '0;
      divide_rest     <= '0;
      divide_by       <= '0;
      divide_quotient <= '0;
      need_gain       <= 1'b0;
      need_band       <= 1'b0;
      refine_pending  <= 1'b0;
      refine_stage    <= '0;
      refine_jump     <= '0;
      refine_fine     <= '0;
      refine_band     <= '0;
      refine_square   <= '0;
      refine_base     <= '0;
      refine_error    <= '0;
      tracking_last   <= 1'b0;
      refined         <= 1'b0;
    end else begin
      tracking_last <= tracking;
      if (state == ALIGN_END && (seeded || preset))
        learned_seen <= 1'b0;

      // divider, 1/K first
      if (!divide_busy) begin
        if (need_gain) begin
          need_gain       <= 1'b0;
          divide_busy     <= 1'b1;
          divide_gain     <= 1'b1;
          divide_count    <= 5'd21;
          divide_rest     <= 17'd2048;
          divide_by       <= (gain_u < 16'd2049) ? 16'd2049 : gain_u;
          divide_quotient <= '0;
        end else if (need_band) begin
          need_band       <= 1'b0;
          divide_busy     <= 1'b1;
          divide_gain     <= 1'b0;
          divide_count    <= 5'd17;
          divide_rest     <= 17'd128;
          divide_by       <= (band_q4 < 13'd129) ? 16'd129 : 16'(band_q4);
          divide_quotient <= '0;
        end
      end else begin
        divide_count <= divide_count - 5'd1;
        if (divide_shifted >= 17'(divide_by)) begin
          divide_rest     <= divide_shifted - 17'(divide_by);
          divide_quotient <= {divide_quotient[19:0], 1'b1};
        end else begin
          divide_rest     <= divide_shifted;
          divide_quotient <= {divide_quotient[19:0], 1'b0};
        end
        if (divide_count == 5'd1) begin
          divide_busy <= 1'b0;
          if (divide_gain)
            inverse_gain <= {divide_quotient[19:0], divide_shifted >= 17'(divide_by)};
          else
            inverse_band <= 17'({divide_quotient[19:0], divide_shifted >= 17'(divide_by)});
        end
      end

      // learned figures into u, then the band step taken to the found band
      // itself from the side its trial measured
      if (state == RUN && convert_stage == 3'd0 && !moving
          && (gain_seen != gain || bstep_seen != bstep || !learned_seen)) begin
        gain_seen      <= gain;
        bstep_seen     <= bstep;
        learned_seen   <= 1'b1;
        refine_pending <= 1'b0;
        refined        <= 1'b0;
        gain_bend      <= gain_learned ? 21'(FINE_BEND) * 21'(gain_mid) : '0;
        step_bend      <= measured ? 21'(FINE_BEND) * 21'(step_mid) : '0;
        convert_stage  <= 3'd1;
      end else if (convert_stage == 3'd1) begin
        gain_u        <= 16'(37'($signed({1'b0, gain})) + ((37'($signed({1'b0, gain})) * 37'(gain_bend)) >>> 20));
        band_q4       <= 13'(37'($signed({1'b0, bstep, 4'd0}))
                             + ((37'($signed({1'b0, bstep, 4'd0})) * 37'(step_bend)) >>> 20));
        need_gain     <= 1'b1;
        convert_stage <= 3'd2;
      end else if (convert_stage == 3'd2) begin
        if (!need_gain && !divide_busy) begin
          ratio_q16     <= 20'((42'(band_q4) * 42'(inverse_gain)) >>> 20);
          convert_stage <= 3'd3;
        end
      end else if (convert_stage == 3'd3) begin
        // half of B^2 / K: the step to the faster side is the larger
        if (measured)
          band_q4 <= step_slower ? band_q4 + 13'((40'(band_q4) * 40'(ratio_q16)) >>> 17)
                                 : band_q4 - 13'((40'(band_q4) * 40'(ratio_q16)) >>> 17);
        need_band     <= 1'b1;
        convert_stage <= 3'd0;
      end

      // moves
      if (move_abort && moving) begin
        move_stage <= '0;
      end else begin
        case (move_stage)
          4'd0: begin
            if (step_start || rebank_start) begin
              move_rebank    <= rebank_start;
              move_down      <= rebank_down;
              n_next         <= rebank_start ? n_now : target;
              step_up        <= rebank_start ? 1'b0 : target > n_now;
              fine_before    <= fine;
              square         <= 18'(20'(10'($signed({1'b0, fine})) - 10'sd256)
                                    * 20'(10'($signed({1'b0, fine})) - 10'sd256));
              change_product <= rebank_start ? '0 : 36'($signed({1'b0, gain_u})) * 36'(ln_target - ln_now);
              move_stage     <= 4'd1;
              if (rebank_start)
                refine_pending <= 1'b0;
            end
          end
          4'd1: begin
            // a faster DCO is a smaller u
            target_q4  <= 20'($signed({1'b0, fine_before, 4'd0})) - 20'sd4096
                        + 20'((29'(FINE_BEND) * 29'(square)) >> 17) - 20'(change_product >>> 12);
            move_stage <= 4'd2;
          end
          4'd2: begin
            if (move_rebank)
              jump <= move_down ? -7'sd1 : 7'sd1;
            else if (quotient > 38'sd63)
              jump <= 7'sd63;
            else if (quotient < -38'sd63)
              jump <= -7'sd63;
            else
              jump <= 7'(quotient);
            move_stage <= 4'd3;
          end
          4'd3: begin
            jump_q4    <= 20'(jump) * 20'($signed({1'b0, band_q4}));
            move_stage <= 4'd4;
          end
          4'd4: begin
            ratio_q16  <= 20'((42'(jump_q4) * 42'($signed({1'b0, inverse_gain}))) >>> 20);
            move_stage <= 4'd5;
          end
          4'd5: begin
            first_q4   <= 20'((40'(jump_q4) * 40'(ratio_q16)) >>> 16);
            slope_q4   <= 20'((40'($signed({1'b0, band_q4})) * 40'(ratio_q16)) >>> 16);
            move_stage <= 4'd6;
          end
          4'd6: begin
            second_q4  <= 20'((40'(first_q4) * 40'(ratio_q16)) >>> 16);
            curve_q4   <= 20'((40'(slope_q4) * 40'(ratio_q16)) >>> 16);
            move_stage <= 4'd7;
          end
          4'd7: begin
            // u left to the fine code: the target less K ln(1 + x / K), x = J B
            rest_q4    <= target_q4 - jump_q4 + (first_q4 >>> 1) - 20'((36'(second_q4) * 36'sd21845) >>> 16);
            landing_q4 <= 13'(20'($signed({1'b0, band_q4})) - slope_q4 + curve_q4);
            move_stage <= 4'd8;
          end
          4'd8, 4'd9, 4'd10: begin
            code_q4    <= code_next;
            move_stage <= move_stage + 4'd1;
          end
          MOVE_RATIO: begin
            // a step up is rounded to the slow side, a larger fine code
            fine_after <= 12'sd256 + (step_up ? 12'((code_q4 + 20'sd15) >>> 4) : 12'((code_q4 + 20'sd8) >>> 4));
            if ($signed({1'b0, band}) + 10'(jump) > 10'sd255)
              band_after <= 8'd255;
            else if ($signed({1'b0, band}) + 10'(jump) < 10'sd0)
              band_after <= 8'd0;
            else
              band_after <= 8'(10'($signed({1'b0, band})) + 10'(jump));
            move_stage <= MOVE_APPLY;
          end
          MOVE_APPLY: begin
            band_q4    <= landing_q4;
            need_band  <= 1'b1;
            move_stage <= 4'd0;
            if (!move_rebank) begin
              refine_pending <= 1'b1;
              refine_jump    <= jump;
              refine_fine    <= clamp_fine(fine_after);
              refine_band    <= band_after;
            end
          end
          default: move_stage <= 4'd0;
        endcase
      end

      // After a step the filter reaches tracking once its last window has
      // settled, and the code it holds then gives the band step its error,
      // at most a quarter of a band step at a time.
      if (move_abort || (refine_pending && !moving && band != refine_band)) begin
        refine_pending <= 1'b0;
        refine_stage   <= '0;
      end else if (refine_stage == 2'd0 && refine_pending && !moving && tracking && !tracking_last) begin
        refine_square <= 18'(20'(10'($signed({1'b0, fine})) - 10'sd256)
                             * 20'(10'($signed({1'b0, fine})) - 10'sd256));
        refine_base   <= 18'(20'(10'($signed({1'b0, refine_fine})) - 10'sd256)
                             * 20'(10'($signed({1'b0, refine_fine})) - 10'sd256));
        refine_error  <= 20'($signed({1'b0, fine, 4'd0})) - 20'($signed({1'b0, refine_fine, 4'd0}));
        refine_stage  <= 2'd1;
      end else if (refine_stage == 2'd1) begin
        refine_error <= refine_error + 20'((29'(FINE_BEND) * (29'($signed({1'b0, refine_square}))
                                                            - 29'($signed({1'b0, refine_base})))) >>> 17);
        refine_stage <= 2'd2;
      end else if (refine_stage == 2'd2) begin
        // B less the error over J, J's sign included
        refine_error <= 20'((31'(refine_jump[6] ? 20'(-refine_error) : refine_error)
                           * 31'($signed({1'b0, reciprocal_table[refine_jump[6] ? 6'(-refine_jump)
                                                                                 : 6'(refine_jump)]}))) >>> 10);
        refine_stage <= 2'd3;
      end else if (refine_stage == 2'd3) begin
        if (refine_error > 20'($signed({1'b0, band_q4 >> 2})))
          band_q4 <= band_q4 - (band_q4 >> 2);
        else if (refine_error < -20'($signed({1'b0, band_q4 >> 2})))
          band_q4 <= band_q4 + (band_q4 >> 2);
        else
          band_q4 <= 13'(20'($signed({1'b0, band_q4})) - refine_error);
        need_band      <= 1'b1;
        refined        <= 1'b1;
        refine_pending <= 1'b0;
        refine_stage   <= '0;
      end
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      phase        <= P_BAND;
      warm_count   <= '0;
      iref_en      <= 1'b0;
      ring_run     <= 1'b0;
      realign      <= 1'b1;
      run          <= 1'b0;
      band         <= 8'd0;
      ratio        <= 4'd0;
      n_now        <= 5'd16;
      step         <= 1'b0;
      search_fail  <= 1'b0;
      plan         <= '0;
      window_count <= '0;
      base         <= '0;
      bit_index    <= '0;
      acc          <= '0;
      trial        <= '0;
      keep_fast    <= 1'b1;
      found_band   <= '0;
      fine_found   <= 9'd256;
      step_lsb     <= '0;
      shift_lsb    <= '0;
      step_slower  <= 1'b1;
      seeded       <= 1'b0;
      handover     <= 1'b0;
      measured     <= 1'b0;
      shift_up     <= 1'b1;
      gain         <= 16'(FINE_GAIN);
      bstep        <= 9'(BAND_STEP);
      start_fine   <= 12'sd256;
      start_band   <= '0;
      start_offset <= '0;
      quiet        <= '0;
    end else begin
      step        <= 1'b0;
      search_fail <= 1'b0;

      if (!enable) begin
        state    <= OFF;
        iref_en  <= 1'b0;
        ring_run <= 1'b0;
        realign  <= 1'b1;
        run      <= 1'b0;
        ratio    <= 4'(target - 5'd16);
      end else begin
        case (state)
          OFF: begin
            iref_en    <= 1'b1;
            warm_count <= '0;
            n_now      <= target;
            state      <= WARM;
          end

          WARM: begin
            warm_count <= warm_count + CW'(1);
            if (warm_count == CW'(WARMUP - 1)) begin
              if (preset) begin
                band     <= preset_band;
                ratio    <= 4'(n_now - 5'd16);
                handover <= 1'b1;
                state    <= RELEASE;
              end else begin
                // first trial: band 128 at the middle fine code
                phase      <= P_BAND;
                bit_index  <= 4'd7;
                acc        <= 9'd0;
                trial      <= 9'd128;
                keep_fast  <= 1'b1;
                band       <= 8'd128;
                plan       <= entry(plan2_table, index);
                ratio      <= plan2_table[index*PW +: 4];
                state      <= SETUP;
              end
            end
          end

          SETUP: begin
            ring_run     <= 1'b1;
            realign      <= 1'b0;
            window_count <= '0;
            state        <= TRIAL;
          end

          // The count is based one edge after the release, once an fb edge
          // that came after the last reading edge but before the stop has
          // passed the synchroniser.
          TRIAL: begin
            window_count <= window_count + 5'd1;
            if (window_count == '0)
              base <= fb_seen;
            if (window_count == 5'(plan[PW-1:10] - 5'd1)) begin
              ring_run <= 1'b0;
              realign  <= 1'b1;
              state    <= SYNC;
            end
          end

          SYNC: state <= DECIDE;

          DECIDE: begin
            acc       <= next_acc;
            trial     <= next_trial;
            bit_index <= next_bit;
            phase     <= next_phase;
            keep_fast <= next_keep_fast;
            plan      <= next_plan;
            ratio     <= next_plan[3:0];
            band      <= next_trial_band;

            case (phase)
              P_BAND:  found_band <= acc_next[7:0];
              P_ABOVE: if (fast) found_band <= band;
              P_CHECK: found_band <= band_result;
              P_FINE:  begin
                fine_found <= acc_next;
                step_slower <= (acc_next >= 9'd256 && found_band != 8'd255) || found_band == 8'd0;
              end
              P_STEP: begin
                step_lsb <= acc_next;
                shift_up <= fine_found >= 9'd256;
              end
              P_GAIN:  shift_lsb <= acc_next;
              default: ;
            endcase

            if (fail_now) begin
              search_fail <= 1'b1;
              state       <= FAIL;
            end else if (trials_done) begin
              state <= LEARN_GAIN;
            end else begin
              // the next trial's codes load on this edge and the ring starts with them
              ring_run     <= 1'b1;
              realign      <= 1'b0;
              window_count <= '0;
              state        <= TRIAL;
            end
          end

          LEARN_GAIN: begin
            // the step trials read the largest offset still slow one band
            // slower, or the largest still fast one band faster
            measured <= !(step_lsb == 9'd0 || step_lsb == 9'd255);
            if (step_lsb == 9'd0 || step_lsb == 9'd255)
              bstep <= 9'(BAND_STEP);
            else
              bstep <= step_slower ? step_lsb + 9'd1 : step_lsb;
            // A shift beyond the 255 codes that the trials reach, where the
            // fine step is small at the slow end of its range, counts as 255,
            // which leaves the gain a few percent low instead of at FINE_GAIN.
            gain  <= (shift_span < 9'd8) ? 16'(FINE_GAIN) : 16'(gain_product >> 8);
            state <= LEARN_BEND;
          end

          LEARN_BEND: begin
            start_offset <= 16'(correction >>> 16);
            state        <= LEARN_START;
          end

          LEARN_START: begin
            state <= PICK;
            if (fine_start > 12'($signed({2'b0, high_edge})) && found_band != 8'd255) begin
              start_fine <= fine_start - 12'($signed({1'b0, bstep}));
              start_band <= found_band + 8'd1;
            end else if (fine_start < 12'($signed({2'b0, low_edge})) && found_band != 8'd0) begin
              start_fine <= fine_start + 12'($signed({1'b0, bstep}));
              start_band <= found_band - 8'd1;
            end else begin
              start_fine <= fine_start;
              start_band <= found_band;
            end
          end

          PICK: begin
            // codes load on this edge with the MMD at its first alignment
            // modulus, and the release follows
            band   <= start_band;
            ratio  <= 4'(align_table[index*10 + 5 +: 5]);
            seeded <= 1'b1;
            state  <= RELEASE;
          end

          // A preset start hands over codes whose first fb edge is placed on a
          // reference edge from outside, so it releases the MMD at N. Every
          // later release, a reacquisition after it included, is aligned.
          RELEASE: begin
            ring_run <= 1'b1;
            realign  <= 1'b0;
            handover <= 1'b0;
            if (handover)
              state <= ALIGN_END;
            else
              state <= ALIGN;
          end

          // Two cycles at the alignment moduli bring the third fb edge onto
          // the third reference edge after the release, so acquisition starts
          // from the fixed restart delay whatever the ratio.
          ALIGN: begin
            ratio <= 4'(align_table[index*10 +: 5]);
            state <= ALIGN_LAST;
          end

          ALIGN_LAST: begin
            ratio <= 4'(n_now - 5'd16);
            state <= ALIGN_END;
          end

          ALIGN_END: begin
            ratio  <= 4'(n_now - 5'd16);
            run    <= 1'b1;
            quiet  <= 8'd32;
            seeded <= 1'b0;
            state  <= RUN;
          end

          RUN: begin
            if (quiet != 8'd0)
              quiet <= quiet - 8'd1;

            if (cal_fail_event) begin
              run   <= 1'b0;
              state <= FAIL;
            end else if (reacquire || (restart && !lock)) begin
              ring_run <= 1'b0;
              realign  <= 1'b1;
              run      <= 1'b0;
              ratio    <= 4'(align_table[index*10 + 5 +: 5]);
              state    <= RELEASE;
            end else if (move_stage == MOVE_RATIO && !move_rebank) begin
              // the MMD loads the new modulus at the end of its present cycle
              ratio <= 4'(n_next - 5'd16);
              step  <= 1'b1;
            end else if (move_stage == MOVE_APPLY) begin
              band  <= band_after;
              n_now <= n_next;
              quiet <= move_rebank ? 8'd32 : 8'd64;
            end
          end

          FAIL: begin
            ring_run <= 1'b0;
            realign  <= 1'b1;
            run      <= 1'b0;
          end

          default: state <= OFF;
        endcase
      end
    end
  end

endmodule
