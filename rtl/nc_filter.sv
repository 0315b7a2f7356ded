`timescale 1ns / 1ps

// PI loop filter with a ladder of gears whose kicks, counted in eighths of a
// fine LSB, fall by at most 4 a step. Each edge moves a fractional integrator
// by the previous decision, a first-order sigma-delta turns it into the fine
// code, and the kick is added on top (fine LSB and prop units above tracking,
// prop units alone in tracking). Above tracking every 16-cycle window corrects
// the integrator by the kick times the mean decision, and a window in which
// the phase held and the integrator stayed inside a spread scaled to the gain
// steps down one gear. A window that its gear could not hold moves the
// integrator by one and a half of that gear's kicks and moves up one gear; in
// acquisition it restarts the ring instead. A nudge from the sequencer (a
// ratio step or a re-bank) moves the integrator by whole LSB on the edge that
// moves the band and enters the ladder of commanded moves, which starts at
// MOVE_KICK LSB, at the deepest gear whose kick bounds the stated error. That
// ladder never restarts the ring.
module nc_filter #(
    parameter int FRAC      = 12,
    parameter int MOVE_KICK = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        run,
    input  logic        load,
    input  logic [8:0]  load_fine,
    input  logic [1:0]  load_class,
    input  logic        reacquire,
    input  logic        reacquire_up,
    input  logic        reacquire_down,
    input  logic        nudge,
    input  logic signed [9:0] nudge_lsb,
    input  logic [9:0]  nudge_error,
    input  logic        early,
    input  logic        slip_fast,
    input  logic        slip_slow,

    input  logic [6:0]  acq_kick,
    input  logic [3:0]  acq_shift,
    input  logic [3:0]  mid_shift,
    input  logic [2:0]  track_kick,
    input  logic [3:0]  track_shift,

    output logic [14:0] fine_t,
    output logic [4:0]  fine_b,
    output logic [14:0] prop,
    output logic [8:0]  fine,
    output logic [2:0]  gear,
    output logic [1:0]  gear_class,
    output logic        tracking,
    output logic        rail_high,
    output logic        rail_low,
    output logic        railed,
    output logic        restart
);

  localparam logic [1:0] CLASS_ACQ   = 2'd0;
  localparam logic [1:0] CLASS_MID   = 2'd1;
  localparam logic [1:0] CLASS_TRACK = 2'd2;
  localparam logic [1:0] CLASS_SECOND = 2'd3;

  localparam int IW = 9 + FRAC;
  localparam int SW = IW + 4;
  localparam logic signed [SW-1:0] INTEG_MAX = SW'((1 << IW) - 1);

  logic [IW-1:0]   integ;
  logic [FRAC-1:0] sd_acc;
  logic [9:0]      kick;
  logic            moving;

  assign fine       = integ[IW-1:FRAC];
  assign gear_class = tracking ? CLASS_TRACK : (gear == 3'd0 && !moving) ? CLASS_ACQ : CLASS_MID;
  assign rail_high  = (integ == IW'(INTEG_MAX));
  assign rail_low   = (integ == '0);

  // ladder
  logic [9:0] acq_units;
  logic [9:0] track_units;
  logic [9:0] first_mid;
  logic [9:0] second_mid;

  assign acq_units   = {acq_kick, 3'd0};
  assign track_units = {7'd0, track_kick};

  function automatic logic [9:0] next_kick(input logic [9:0] units, input logic [9:0] track);
    next_kick = (units > {track[7:0], 2'd0}) ? 10'((units + 10'd3) >> 2) : track;
  endfunction

  // number of steps from acquisition to tracking, for the gear index of a preset start
  function automatic logic [2:0] ladder_depth(input logic [9:0] units, input logic [9:0] track);
    logic [9:0] k;
    ladder_depth = 3'd1;
    k = units;
    for (int i = 0; i < 6; i++) begin
      if (k > {track[7:0], 2'd0}) begin
        k = next_kick(k, track);
        ladder_depth = ladder_depth + 3'd1;
      end
    end
  endfunction

  assign first_mid  = next_kick(acq_units, track_units);
  assign second_mid = next_kick(first_mid, track_units);

  // The move ladder goes to tracking from a kick up to 8 tracking kicks. Its
  // 1 LSB gear (0.48 ps a cycle) sat below the DCO's own walk of about 0.6 ps
  // a cycle, so its windows read as ones it could not hold and moved back up,
  // while the whole-period correction leaves less than the tracking kick.
  function automatic logic [9:0] move_next_kick(input logic [9:0] units, input logic [9:0] track);
    move_next_kick = (units > {track[6:0], 3'd0}) ? 10'((units + 10'd3) >> 2) : track;
  endfunction

  function automatic logic [9:0] down_kick(input logic [9:0] units, input logic [9:0] track, input logic move);
    down_kick = move ? move_next_kick(units, track) : next_kick(units, track);
  endfunction

  // kick of a gear, counted down its ladder from the top
  function automatic logic [9:0] ladder_kick(input logic [9:0] top, input logic [2:0] at,
                                             input logic [9:0] track, input logic move);
    ladder_kick = top;
    for (int i = 0; i < 7; i++)
      if (3'(i) < at)
        ladder_kick = down_kick(ladder_kick, track, move);
  endfunction

  logic [9:0] move_units;
  logic [9:0] top_units;

  assign move_units = 10'(MOVE_KICK * 8);
  assign top_units  = moving ? move_units : acq_units;

  // deepest gear of the move ladder whose kick still bounds the error, in eighths of a LSB
  logic [2:0] pick_gear;
  logic [9:0] pick_kick;

  always_comb begin
    logic [9:0] k;
    pick_gear = 3'd0;
    pick_kick = move_units;
    k = move_units;
    for (int i = 0; i < 6; i++) begin
      if (move_next_kick(k, track_units) >= nudge_error && move_next_kick(k, track_units) != track_units) begin
        k = move_next_kick(k, track_units);
        pick_gear = pick_gear + 3'd1;
        pick_kick = k;
      end
    end
  end

  // integral gain of the gear, two more shifts a step below the top
  logic acquiring;

  assign acquiring = !tracking && (gear == 3'd0) && !moving;

  logic [4:0] mid_level;
  logic [3:0] shift;

  assign mid_level = {1'b0, mid_shift} + {1'b0, gear - 3'd1, 1'b0};

  assign shift = tracking ? track_shift
               : (gear == 3'd0) ? acq_shift
               : (mid_level > {1'b0, track_shift}) ? track_shift
               : mid_level[3:0];

  // settling window
  logic [3:0]        win_count;
  logic [1:0]        win_changes;
  logic              win_last;
  logic signed [4:0] first_sum;
  logic signed [4:0] last_sum;
  logic [IW-1:0]     win_min;
  logic [IW-1:0]     win_max;
  logic              win_fast;
  logic              win_slow;
  logic signed [4:0] win_sum;
  logic              span_begun;
  logic              span_rise;
  logic signed [4:0] span_base;
  logic [3:0]        span_start;
  logic              span_ok;
  logic signed [4:0] span_sum;
  logic [3:0]        span_length;

  logic signed [4:0] decision;
  logic signed [4:0] last_next;
  logic              window_end;
  logic              one_sided;
  logic              slipped;
  logic              held;
  logic              spread_ok;
  logic              settled;
  logic              step_down;

  assign decision   = early ? 5'sd1 : -5'sd1;
  assign last_next  = (win_count[3]) ? last_sum + decision : last_sum;
  assign window_end = !tracking && (win_count == 4'd15);
  assign one_sided  = (last_next == 5'sd8) || (last_next == -5'sd8);

  // A kick that holds an error near its own size overshoots and then pulls
  // the phase back for up to 14 cycles, but its decisions still change sign
  // twice in a window. A window whose last 8 decisions agree and whose sign
  // changed once at most has a frequency error the kick cannot hold.
  logic [1:0] changes_next;
  logic       sided;

  assign changes_next = (win_count != 4'd0 && early != win_last && win_changes != 2'd3)
                      ? win_changes + 2'd1 : win_changes;
  assign sided        = one_sided && (changes_next < 2'd2);

  // Whole periods of the decision pattern, from the first change of sign to
  // the last change the same way. A window's mean over its 16 cycles reads a
  // +++--- pattern up to a quarter of the kick off, which the next gear cannot
  // always hold, while whole periods read the error the kick was holding.
  logic              turn;
  logic              span_begun_next;
  logic              span_rise_next;
  logic signed [4:0] span_base_next;
  logic [3:0]        span_start_next;
  logic              span_ok_next;
  logic signed [4:0] span_sum_next;
  logic [3:0]        span_length_next;

  assign turn = (win_count != 4'd0) && (early != win_last);

  always_comb begin
    span_begun_next  = span_begun;
    span_rise_next   = span_rise;
    span_base_next   = span_base;
    span_start_next  = span_start;
    span_ok_next     = span_ok;
    span_sum_next    = span_sum;
    span_length_next = span_length;
    if (turn && !span_begun) begin
      span_begun_next = 1'b1;
      span_rise_next  = early;
      span_base_next  = win_sum;
      span_start_next = win_count;
    end else if (turn && early == span_rise) begin
      span_ok_next     = 1'b1;
      span_sum_next    = win_sum - span_base;
      span_length_next = win_count - span_start;
    end
  end

  logic [8:0] period_scale;

  always_comb
    case (span_length_next)
      4'd2:    period_scale = 9'd128;
      4'd3:    period_scale = 9'd85;
      4'd4:    period_scale = 9'd64;
      4'd5:    period_scale = 9'd51;
      4'd6:    period_scale = 9'd43;
      4'd7:    period_scale = 9'd37;
      4'd8:    period_scale = 9'd32;
      4'd9:    period_scale = 9'd28;
      4'd10:   period_scale = 9'd26;
      4'd11:   period_scale = 9'd23;
      4'd12:   period_scale = 9'd21;
      4'd13:   period_scale = 9'd20;
      4'd14:   period_scale = 9'd18;
      4'd15:   period_scale = 9'd17;
      default: period_scale = 9'd0;
    endcase

  assign slipped = win_fast || win_slow || slip_fast || slip_slow;
  assign held    = (first_sum != 5'sd8) && (first_sum != -5'sd8);

  // below the top of a ladder, a window the gear could not hold moves up one gear
  logic escalate;

  assign escalate = window_end && (sided || slipped) && (gear != 3'd0);

  // The integrator's own swing in a +++--- pattern grows with the gain, so
  // the allowed spread is 2 LSB plus 8 steps of the gain.
  logic [IW:0] spread;
  logic [IW:0] spread_limit;

  assign spread       = {1'b0, win_max} - {1'b0, win_min};
  assign spread_limit = (IW + 1)'(2 << FRAC) + (IW + 1)'((8 << FRAC) >> shift);
  assign spread_ok    = (spread <= spread_limit);
  assign settled      = !slipped && !one_sided && held && spread_ok;

  // A settled window steps down on the edge where the decisions change sign.
  // The old kick still moves the code on that edge and brings the phase back
  // near zero, and the smaller kick takes over from the next. Stepping down
  // anywhere in the old gear's limit cycle left up to 1.5 old kicks of phase,
  // which the new kick took longer than a window to remove, and that window
  // then read as one the gear could not hold. It waits 8 edges at most.
  logic       early_last;
  logic       turned;
  logic       down_pending;
  logic [2:0] down_wait;

  // a slip while the step down waits for its turn cancels it
  logic slip_now;

  assign slip_now  = slip_fast || slip_slow;
  assign turned    = early != early_last;
  assign step_down = (window_end && settled && turned)
                  || (down_pending && !window_end && !slip_now && (turned || down_wait == 3'd7));

  // Window correction in integrator units. The mean decision is taken over
  // the whole window once the phase held in its first half, and otherwise
  // over the last 8 cycles, after the phase has been pulled in.
  logic signed [SW-1:0] kick_step;
  logic signed [SW-1:0] sided_step;
  logic signed [SW-1:0] slip_step;
  logic signed [SW-1:0] correction;

  assign kick_step  = SW'($signed({1'b0, kick})) <<< (FRAC - 3);
  assign sided_step = kick_step + (kick_step >>> 1);
  assign slip_step  = acquiring ? kick_step : sided_step;

  // a settled window's correction waits for its step down
  logic signed [SW-1:0] window_correction;
  logic signed [SW-1:0] held_correction;

  assign correction = (window_end && settled && !turned) ? '0
                    : (step_down && down_pending) ? held_correction
                    : window_correction;

  always_comb begin
    window_correction = '0;
    if (window_end) begin
      if (slipped)
        window_correction = (win_fast || slip_fast) ? slip_step : -slip_step;
      else if (sided)
        window_correction = (last_next > 0) ? sided_step : -sided_step;
      else if (one_sided)
        window_correction = (last_next > 0) ? kick_step : -kick_step;
      else if (held && !acquiring && span_ok_next)
        window_correction = (SW'($signed({1'b0, kick})) * SW'(span_sum_next) * SW'($signed({1'b0, period_scale})))
                            <<< (FRAC - 11);
      else if (held && !acquiring)
        window_correction = (SW'($signed({1'b0, kick})) * SW'(first_sum + last_next)) <<< (FRAC - 7);
      else
        window_correction = (SW'($signed({1'b0, kick})) * SW'(last_next)) <<< (FRAC - 6);
    end
  end

  // integrator update
  logic signed [SW-1:0] gain;
  logic signed [SW-1:0] integ_sum;
  logic [IW-1:0]        integ_next;

  logic signed [SW-1:0] nudge_step;

  assign gain       = SW'((1 << FRAC) >> shift);
  assign nudge_step = nudge ? SW'(nudge_lsb) <<< FRAC : '0;
  assign integ_sum  = SW'($signed({1'b0, integ})) + (early ? gain : -gain) + correction + nudge_step;

  assign integ_next = (integ_sum < 0) ? '0
                    : (integ_sum > INTEG_MAX) ? INTEG_MAX[IW-1:0]
                    : integ_sum[IW-1:0];

  // a correction that would take the integrator past a rail it has reached
  logic pushes_out;

  assign pushes_out = window_end && (slipped || one_sided)
                   && (((integ_sum > INTEG_MAX) && (correction > 0)) || ((integ_sum < 0) && (correction < 0)));

  // reacquisition moves the integrator one acquisition kick the way the frequency error points
  logic signed [SW-1:0] acq_step;
  logic signed [SW-1:0] preset_sum;
  logic [IW-1:0]        integ_preset;

  assign acq_step   = SW'($signed({1'b0, acq_kick})) <<< FRAC;
  assign preset_sum = SW'($signed({1'b0, integ}))
                    + (reacquire_up ? acq_step : '0) - (reacquire_down ? acq_step : '0);

  assign integ_preset = (preset_sum < 0) ? '0
                      : (preset_sum > INTEG_MAX) ? INTEG_MAX[IW-1:0]
                      : preset_sum[IW-1:0];

  // sigma-delta and kicks
  logic [FRAC:0]      sd_sum;
  logic [6:0]         fine_units;
  logic [2:0]         prop_kick;
  logic signed [11:0] fine_kick;
  logic signed [11:0] fine_sum;
  logic [8:0]         fine_code;
  logic [3:0]         prop_units;

  assign sd_sum     = {1'b0, sd_acc} + {1'b0, integ_next[FRAC-1:0]};
  assign fine_units = tracking ? 7'd0 : kick[9:3];
  assign prop_kick  = tracking ? track_kick : kick[2:0];

  assign fine_kick  = early ? 12'($signed({1'b0, fine_units})) : -12'($signed({1'b0, fine_units}));
  assign fine_sum   = 12'($signed({1'b0, integ_next[IW-1:FRAC]}))
                    + 12'($signed({1'b0, sd_sum[FRAC]})) + fine_kick;

  assign fine_code  = (fine_sum < 0) ? 9'd0
                    : (fine_sum > 12'sd511) ? 9'd511
                    : fine_sum[8:0];

  assign prop_units = early ? 4'd8 + {1'b0, prop_kick} : 4'd8 - {1'b0, prop_kick};

  function automatic logic [14:0] thermometer(input logic [3:0] units);
    for (int i = 0; i < 15; i++)
      thermometer[i] = (units > 4'(i));
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      integ     <= IW'(256) << FRAC;
      sd_acc    <= '0;
      gear      <= '0;
      tracking  <= 1'b0;
      kick      <= 10'd256;
      railed    <= 1'b0;
      restart   <= 1'b0;
      moving    <= 1'b0;
      early_last   <= 1'b0;
      down_pending <= 1'b0;
      down_wait    <= '0;
      held_correction <= '0;
      fine_t    <= thermometer(4'd8);
      fine_b    <= 5'd0;
      prop      <= thermometer(4'd8);
    end else begin
      railed  <= 1'b0;
      restart <= 1'b0;

      if (load) begin
        integ  <= IW'(load_fine) << FRAC;
        sd_acc <= '0;
        moving <= 1'b0;
        down_pending <= 1'b0;
        case (load_class)
          CLASS_ACQ: begin
            gear     <= '0;
            tracking <= 1'b0;
            kick     <= acq_units;
          end
          CLASS_MID: begin
            gear     <= 3'd1;
            tracking <= (first_mid == track_units);
            kick     <= first_mid;
          end
          // the searched start, good to about a LSB, skips the first intermediate gear
          CLASS_SECOND: begin
            gear     <= (first_mid == track_units) ? 3'd1 : 3'd2;
            tracking <= (first_mid == track_units) || (second_mid == track_units);
            kick     <= (first_mid == track_units) ? first_mid : second_mid;
          end
          default: begin
            gear     <= ladder_depth(acq_units, track_units);
            tracking <= 1'b1;
            kick     <= track_units;
          end
        endcase
        fine_t <= thermometer(load_fine[8:5]);
        fine_b <= load_fine[4:0];
        prop   <= thermometer(4'd8);
      end else if (reacquire) begin
        integ    <= integ_preset;
        moving   <= 1'b0;
        down_pending <= 1'b0;
        gear     <= '0;
        tracking <= 1'b0;
        kick     <= acq_units;
        fine_t   <= thermometer(integ_preset[IW-1:IW-4]);
        fine_b   <= integ_preset[IW-5:FRAC];
        prop     <= thermometer(4'd8);
      end else if (run) begin
        integ  <= integ_next;
        sd_acc <= sd_sum[FRAC-1:0];
        fine_t <= thermometer(fine_code[8:5]);
        fine_b <= fine_code[4:0];
        prop   <= thermometer(prop_units);
        // A move that rails has failed, and loss of lock, once it is armed
        // again, takes it from there. Only the acquisition ladder reports a rail.
        railed  <= pushes_out && !moving;
        restart <= window_end && acquiring && sided && !slipped && !pushes_out;
        early_last <= early;
        down_wait  <= down_pending ? down_wait + 3'd1 : '0;

        if (nudge && !acquiring) begin
          gear         <= pick_gear;
          kick         <= pick_kick;
          tracking     <= 1'b0;
          moving       <= 1'b1;
          down_pending <= 1'b0;
        end else if (escalate) begin
          gear         <= gear - 3'd1;
          kick         <= ladder_kick(top_units, gear - 3'd1, track_units, moving);
          down_pending <= 1'b0;
        end else if (window_end && settled && !turned) begin
          down_pending    <= 1'b1;
          held_correction <= window_correction;
        end else if (down_pending && slip_now) begin
          down_pending <= 1'b0;
        end else if (step_down) begin
          down_pending <= 1'b0;
          gear     <= gear + 3'd1;
          kick     <= down_kick(kick, track_units, moving);
          tracking <= down_kick(kick, track_units, moving) == track_units;
        end
      end else begin
        fine_t       <= thermometer(fine[8:5]);
        fine_b       <= fine[4:0];
        prop         <= thermometer(4'd8);
        down_pending <= 1'b0;
      end
    end
  end

  // window bookkeeping, restarted by every change of gear and by a stop
  logic restart_window;

  assign restart_window = load || reacquire || (nudge && !acquiring) || !run || tracking
                       || window_end || step_down;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      win_count   <= '0;
      win_changes <= '0;
      win_last    <= 1'b0;
      first_sum <= '0;
      last_sum  <= '0;
      win_min   <= '1;
      win_max   <= '0;
      win_fast  <= 1'b0;
      win_slow  <= 1'b0;
      win_sum     <= '0;
      span_begun  <= 1'b0;
      span_rise   <= 1'b0;
      span_base   <= '0;
      span_start  <= '0;
      span_ok     <= 1'b0;
      span_sum    <= '0;
      span_length <= '0;
    end else if (restart_window) begin
      win_count   <= '0;
      win_changes <= '0;
      win_last    <= 1'b0;
      first_sum <= '0;
      last_sum  <= '0;
      win_min   <= '1;
      win_max   <= '0;
      win_fast  <= 1'b0;
      win_slow  <= 1'b0;
      win_sum     <= '0;
      span_begun  <= 1'b0;
      span_rise   <= 1'b0;
      span_base   <= '0;
      span_start  <= '0;
      span_ok     <= 1'b0;
      span_sum    <= '0;
      span_length <= '0;
    end else begin
      win_count   <= win_count + 4'd1;
      win_changes <= changes_next;
      win_last    <= early;
      if (win_count[3])
        last_sum <= last_next;
      else
        first_sum <= first_sum + decision;
      win_min  <= (integ < win_min) ? integ : win_min;
      win_max  <= (integ > win_max) ? integ : win_max;
      win_fast <= win_fast || slip_fast;
      win_slow <= win_slow || slip_slow;
      win_sum     <= win_sum + decision;
      span_begun  <= span_begun_next;
      span_rise   <= span_rise_next;
      span_base   <= span_base_next;
      span_start  <= span_start_next;
      span_ok     <= span_ok_next;
      span_sum    <= span_sum_next;
      span_length <= span_length_next;
    end
  end

endmodule
