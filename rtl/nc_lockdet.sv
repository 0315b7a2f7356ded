`timescale 1ns / 1ps

// Lock and loss-of-lock detector with the watchdog of each attempt. Lock is
// qualified in tracking on a 64-cycle window with the integrator near its
// mean, the decision sum inside its bound and no slip. Once armed, loss of
// lock fires on a slew of the frequency word or a decision sum in a 256-cycle
// window, or on a net slip of two cycles since lock, and the test that fired
// gives the sign for reacquisition. Both 256-cycle windows restart when the
// sequencer's own move or refined band step makes the word jump. Losses, expired attempts and railed
// acquisitions count as failures, and the second in a row raises cal_fail.
module nc_lockdet #(
    parameter int LOCK_WINDOW    = 64,
    parameter int LOCK_SPREAD    = 2,
    parameter int LOCK_DSUM      = 38,
    parameter int LOSS_WINDOW    = 256,
    parameter int SLEW_LIMIT     = 7,
    parameter int DSUM_LIMIT     = 94,
    parameter int SETTLE_LIMIT   = 200,
    parameter int WATCHDOG_LIMIT = 1000
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       run,
    input  logic       tracking,
    input  logic [8:0] fine,
    input  logic [7:0] band,
    input  logic [8:0] band_step,
    input  logic       early,
    input  logic       fb,
    input  logic [4:0] target,
    input  logic       ratio_step,
    input  logic       word_jump,
    input  logic       railed,
    input  logic       rail_high,
    input  logic       rail_low,

    output logic       lock,
    output logic       loss_event,
    output logic       settling,
    output logic       reacquire,
    output logic       reacquire_up,
    output logic       reacquire_down,
    output logic       cal_fail_event,
    output logic [1:0] failures,
    output logic       slip_fast,
    output logic       slip_slow,
    output logic [5:0] fb_seen
);

  localparam int LW  = $clog2(LOCK_WINDOW);
  localparam int LSW = 9 + LW;
  localparam int DW  = $clog2(LOSS_WINDOW) + 2;
  localparam int TW  = $clog2(SETTLE_LIMIT + 1);
  localparam int WW  = $clog2(WATCHDOG_LIMIT + 1);
  localparam int FW  = 18;

  // cycle slips
  logic              rebase;
  logic signed [3:0] drift;

  nc_slip u_slip (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .fb       (fb),
      .active   (run),
      .rebase   (rebase),
      .slip_fast(slip_fast),
      .slip_slow(slip_slow),
      .drift    (drift),
      .fb_seen  (fb_seen)
  );

  logic slip;

  assign slip = slip_fast || slip_slow;

  // watchdog of an attempt, which a slip restart does not end
  logic [WW-1:0] wait_count;
  logic          expired;

  assign expired = run && !lock && (wait_count == WW'(WATCHDOG_LIMIT - 1));

  // lock window
  logic [LW-1:0]        lock_count;
  logic [LSW-1:0]       lock_sum;
  logic [8:0]           lock_min;
  logic [8:0]           lock_max;
  logic signed [LW+1:0] lock_dsum;
  logic                 lock_slipped;

  logic [LSW-1:0]       lock_sum_next;
  logic [8:0]           lock_min_next;
  logic [8:0]           lock_max_next;
  logic signed [LW+1:0] lock_dsum_next;
  logic                 lock_window_end;
  logic                 qualified;

  assign lock_sum_next   = lock_sum + LSW'(fine);
  assign lock_min_next   = (fine < lock_min) ? fine : lock_min;
  assign lock_max_next   = (fine > lock_max) ? fine : lock_max;
  assign lock_dsum_next  = early ? lock_dsum + (LW + 2)'(1) : lock_dsum - (LW + 2)'(1);
  assign lock_window_end = (lock_count == LW'(LOCK_WINDOW - 1));

  // Integrator within the spread of its mean (extremes against the sum), phase
  // held and no slip. A pending restart blocks it, because tracking and run
  // still read high on the edge after a loss and would assert lock for a cycle.
  assign qualified = run && tracking && lock_window_end && !lock_slipped && !slip
                  && !reacquire && !cal_fail_event && !expired
                  && ((LSW'(lock_max_next) << LW) - lock_sum_next <= LSW'(LOCK_WINDOW * LOCK_SPREAD))
                  && (lock_sum_next - (LSW'(lock_min_next) << LW) <= LSW'(LOCK_WINDOW * LOCK_SPREAD))
                  && (lock_dsum_next <= (LW + 2)'(LOCK_DSUM))
                  && (lock_dsum_next >= -(LW + 2)'(LOCK_DSUM));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_count   <= '0;
      lock_sum     <= '0;
      lock_min     <= 9'd511;
      lock_max     <= 9'd0;
      lock_dsum    <= '0;
      lock_slipped <= 1'b0;
    end else if (!run || !tracking || lock_window_end) begin
      lock_count   <= '0;
      lock_sum     <= '0;
      lock_min     <= 9'd511;
      lock_max     <= 9'd0;
      lock_dsum    <= '0;
      lock_slipped <= 1'b0;
    end else begin
      lock_count   <= lock_count + LW'(1);
      lock_sum     <= lock_sum_next;
      lock_min     <= lock_min_next;
      lock_max     <= lock_max_next;
      lock_dsum    <= lock_dsum_next;
      lock_slipped <= lock_slipped || slip;
    end
  end

  // Frequency word in fine LSB with the learned band step, so that a re-bank,
  // which trades one band code for that many fine codes, leaves it in place.
  logic [FW-1:0] word;

  assign word = FW'(fine) + FW'(band) * FW'(band_step);

  // loss-of-lock window
  logic                 armed;
  logic [DW-1:0]        loss_count;
  logic [FW-1:0]        loss_start;
  logic signed [DW-1:0] loss_dsum;

  logic signed [DW-1:0] loss_dsum_next;
  logic signed [FW:0]   slew;
  logic                 slew_up;
  logic                 slew_down;
  logic                 sum_up;
  logic                 sum_down;
  logic                 drift_up;
  logic                 drift_down;
  logic                 lost;
  logic                 lost_up;
  logic                 lost_down;

  assign loss_dsum_next = early ? loss_dsum + DW'(1) : loss_dsum - DW'(1);
  assign slew       = $signed({1'b0, word}) - $signed({1'b0, loss_start});
  assign slew_up    = (loss_count != '0) && (slew > (FW + 1)'(SLEW_LIMIT));
  assign slew_down  = (loss_count != '0) && (slew < -(FW + 1)'(SLEW_LIMIT));
  assign sum_up     = (loss_count != '0) && (loss_dsum_next > DW'(DSUM_LIMIT));
  assign sum_down   = (loss_count != '0) && (loss_dsum_next < -DW'(DSUM_LIMIT));
  assign drift_up   = (drift >= 4'sd2);
  assign drift_down = (drift <= -4'sd2);

  assign lost       = run && armed && (drift_up || drift_down || slew_up || slew_down || sum_up || sum_down);

  // a fast DCO (fb gaining, decisions early) needs a larger fine code
  assign lost_up    = drift_up || (!drift_down && (sum_up || (!sum_down && slew_up)));
  assign lost_down  = drift_down || (!drift_up && (sum_down || (!sum_up && slew_down)));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_count <= '0;
      loss_start <= '0;
      loss_dsum  <= '0;
    end else if (!armed || lost || word_jump) begin
      loss_count <= '0;
    end else begin
      loss_count <= (loss_count == DW'(LOSS_WINDOW - 1)) ? '0 : loss_count + DW'(1);
      if (loss_count == '0) begin
        loss_start <= word;
        loss_dsum  <= early ? DW'(1) : -DW'(1);
      end else begin
        loss_dsum <= loss_dsum_next;
      end
    end
  end

  // a slip before lock sends the loop back to acquisition, uncounted
  logic slip_restart;

  assign slip_restart = run && !lock && !settling && slip;

  // a lock that survives one loss window ends the run of failures
  logic [DW-1:0] held_count;
  logic          proven;

  assign proven = lock && (held_count == DW'(LOSS_WINDOW - 1));

  logic failure;
  logic last_failure;

  // a slip towards a rail that the integrator has reached cannot be acquired
  logic slip_at_rail;

  assign slip_at_rail = slip_restart && ((slip_fast && rail_high) || (slip_slow && rail_low));

  assign failure      = lost || expired || (run && railed) || slip_at_rail;
  assign last_failure = failure && (failures != 2'd0);

  // Lock, arming, ratio-step settling and failures. Settling starts with the
  // first ratio write of a burst in lock, which the step itself follows some
  // 14 cycles later, or with the step when the write came before lock. Until
  // the step has been taken a lock window that qualifies is ignored, so that
  // the bound always runs from the write.
  logic [TW-1:0] settle_count;
  logic          step_spent;
  logic          step_taken;
  logic          step_begins;
  logic          step_timeout;
  logic          accepted;
  logic [4:0]    target_seen;
  logic          retarget;

  assign retarget     = (target != target_seen);
  assign step_begins  = (retarget || ratio_step) && lock && !settling && !step_spent;
  assign step_timeout = settling && (settle_count == TW'(SETTLE_LIMIT - 1));
  assign accepted     = qualified && !(settling && !step_taken);

  // the slip count restarts whenever loss of lock is armed anew
  assign rebase = run && !lost && !step_begins
               && ((accepted && !armed) || (!accepted && step_timeout));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock           <= 1'b0;
      armed          <= 1'b0;
      settling       <= 1'b0;
      settle_count   <= '0;
      step_spent     <= 1'b0;
      step_taken     <= 1'b0;
      target_seen    <= 5'd16;
      loss_event     <= 1'b0;
      wait_count     <= '0;
      held_count     <= '0;
      failures       <= '0;
      reacquire      <= 1'b0;
      reacquire_up   <= 1'b0;
      reacquire_down <= 1'b0;
      cal_fail_event <= 1'b0;
    end else begin
      loss_event     <= lost;
      reacquire      <= 1'b0;
      reacquire_up   <= 1'b0;
      reacquire_down <= 1'b0;
      cal_fail_event <= 1'b0;

      // failures and restarts
      if (start) begin
        failures <= '0;
      end else if (last_failure) begin
        failures       <= 2'd2;
        cal_fail_event <= 1'b1;
      end else if (failure) begin
        failures       <= 2'd1;
        reacquire      <= 1'b1;
        reacquire_up   <= lost && lost_up;
        reacquire_down <= lost && lost_down;
      end else if (slip_restart) begin
        reacquire      <= 1'b1;
        reacquire_up   <= slip_fast;
        reacquire_down <= slip_slow;
      end else if (proven) begin
        failures <= '0;
      end

      if (start || failure || lock)
        wait_count <= '0;
      else if (run)
        wait_count <= wait_count + WW'(1);

      if (!lock)
        held_count <= '0;
      else if (!proven)
        held_count <= held_count + DW'(1);

      target_seen <= target;

      // lock and arming
      if (!run || lost) begin
        lock         <= 1'b0;
        armed        <= 1'b0;
        settling     <= 1'b0;
        settle_count <= '0;
      end else if (step_begins) begin
        // a write landed on the edge before this one, which the bound counts
        armed        <= 1'b0;
        settling     <= 1'b1;
        settle_count <= ratio_step ? '0 : TW'(1);
        step_taken   <= ratio_step;
      end else if (accepted) begin
        lock       <= 1'b1;
        armed      <= 1'b1;
        settling   <= 1'b0;
        step_spent <= 1'b0;
      end else if (settling) begin
        // the bound runs from the first write of a burst, later writes do not restart it
        settle_count <= settle_count + TW'(1);
        if (ratio_step)
          step_taken <= 1'b1;
        if (step_timeout) begin
          settling   <= 1'b0;
          armed      <= 1'b1;
          step_spent <= 1'b1;
        end
      end
    end
  end

endmodule
