`timescale 1ns / 1ps

// Loop logic of the PLL at the reference rate: registers, start-up sequencer,
// PI filter with its gear ladder, and the lock detector with its cycle-slip
// counter and watchdog. The decision early is retimed on the falling reference
// edge, so it reaches the filter as a half-cycle path and is used on the next
// rising edge. The lock and loss-of-lock thresholds hold for every corner and
// come from long noisy runs of the loop model (make tune, doc/lock-thresholds.md).

module nc_ctrl #(
    parameter int LOCK_WINDOW   = 64,
    parameter int LOCK_DSUM     = 38,
    parameter int DSUM_LIMIT    = 94,
    parameter int SLEW_LIMIT    = 7,
    parameter int BAND_STEP     = 64,
    parameter int FINE_GAIN     = 8333,
    parameter real FIRST_EDGE   = 15.5,
    parameter int RESTART_DELAY = 70
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        reg_wr,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic        early,
    input  logic        fb,

    output logic [7:0]  band,
    output logic [14:0] fine_t,
    output logic [4:0]  fine_b,
    output logic [14:0] prop,
    output logic [3:0]  ratio,
    output logic        realign,
    output logic        ring_run,
    output logic        iref_en,
    output logic        lock,
    output logic        loss_of_lock
);

  logic       enable;
  logic       preset;
  logic [4:0] target;
  logic [6:0] acq_kick;
  logic [3:0] acq_shift;
  logic [3:0] mid_shift;
  logic [2:0] track_kick;
  logic [3:0] track_shift;
  logic [7:0] preset_band;
  logic [8:0] preset_fine;
  logic [1:0] preset_gear;

  logic       run;
  logic       load;
  logic [8:0] load_fine;
  logic [1:0] load_class;
  logic       step;
  logic       nudge;
  logic       word_jump;
  logic signed [9:0] nudge_lsb;
  logic [9:0] nudge_error;
  logic       search_fail;
  logic [8:0] band_step;
  logic [15:0] fine_gain;
  logic [5:0] fb_seen;

  logic [8:0] fine;
  logic [2:0] gear;
  logic [1:0] gear_class;
  logic       tracking;
  logic       rail_high;
  logic       rail_low;
  logic       railed;
  logic       restart;
  logic       slip_fast;
  logic       slip_slow;

  logic       loss_event;
  logic       settling;
  logic       reacquire;
  logic       reacquire_up;
  logic       reacquire_down;
  logic       cal_fail_event;
  logic [1:0] failures;

  nc_regs u_regs (
      .ref_clk        (ref_clk),
      .rst_n          (rst_n),
      .reg_wr         (reg_wr),
      .reg_addr       (reg_addr),
      .reg_wdata      (reg_wdata),
      .reg_rdata      (reg_rdata),
      .enable         (enable),
      .preset         (preset),
      .target         (target),
      .acq_kick       (acq_kick),
      .acq_shift      (acq_shift),
      .mid_shift      (mid_shift),
      .track_kick     (track_kick),
      .track_shift    (track_shift),
      .preset_band    (preset_band),
      .preset_fine    (preset_fine),
      .preset_gear    (preset_gear),
      .lock           (lock),
      .loss_event     (loss_event),
      .settling       (settling),
      .cal_fail_event (cal_fail_event || search_fail),
      .gear           (gear),
      .gear_class     (gear_class),
      .failures       (failures),
      .band           (band),
      .fine           (fine),
      .band_step      (band_step),
      .fine_gain      (fine_gain),
      .loss_of_lock   (loss_of_lock)
  );

  nc_seq #(
      .BAND_STEP    (BAND_STEP),
      .FINE_GAIN    (FINE_GAIN),
      .FIRST_EDGE   (FIRST_EDGE),
      .RESTART_DELAY(RESTART_DELAY)
  ) u_seq (
      .ref_clk       (ref_clk),
      .rst_n         (rst_n),
      .enable        (enable),
      .preset        (preset),
      .preset_band   (preset_band),
      .preset_fine   (preset_fine),
      .preset_gear   (preset_gear),
      .target        (target),
      .reacquire     (reacquire),
      .restart       (restart),
      .cal_fail_event(cal_fail_event),
      .lock          (lock),
      .tracking      (tracking),
      .fine          (fine),
      .fb_seen       (fb_seen),
      .iref_en       (iref_en),
      .ring_run      (ring_run),
      .realign       (realign),
      .run           (run),
      .band          (band),
      .ratio         (ratio),
      .load          (load),
      .load_fine     (load_fine),
      .load_class    (load_class),
      .step          (step),
      .nudge         (nudge),
      .nudge_lsb     (nudge_lsb),
      .nudge_error   (nudge_error),
      .word_jump     (word_jump),
      .search_fail   (search_fail),
      .band_step     (band_step),
      .fine_gain     (fine_gain)
  );

  nc_filter u_filter (
      .ref_clk       (ref_clk),
      .rst_n         (rst_n),
      .run           (run),
      .load          (load),
      .load_fine     (load_fine),
      .load_class    (load_class),
      .reacquire     (reacquire),
      .reacquire_up  (reacquire_up),
      .reacquire_down(reacquire_down),
      .nudge         (nudge),
      .nudge_lsb     (nudge_lsb),
      .nudge_error   (nudge_error),
      .early         (early),
      .slip_fast     (slip_fast),
      .slip_slow     (slip_slow),
      .acq_kick      (acq_kick),
      .acq_shift     (acq_shift),
      .mid_shift     (mid_shift),
      .track_kick    (track_kick),
      .track_shift   (track_shift),
      .fine_t        (fine_t),
      .fine_b        (fine_b),
      .prop          (prop),
      .fine          (fine),
      .gear          (gear),
      .gear_class    (gear_class),
      .tracking      (tracking),
      .rail_high     (rail_high),
      .rail_low      (rail_low),
      .railed        (railed),
      .restart       (restart)
  );

  nc_lockdet #(
      .LOCK_WINDOW(LOCK_WINDOW),
      .LOCK_DSUM  (LOCK_DSUM),
      .DSUM_LIMIT (DSUM_LIMIT),
      .SLEW_LIMIT (SLEW_LIMIT)
  ) u_lockdet (
      .ref_clk       (ref_clk),
      .rst_n         (rst_n),
      .start         (load),
      .run           (run),
      .tracking      (tracking),
      .fine          (fine),
      .band          (band),
      .band_step     (band_step),
      .early         (early),
      .fb            (fb),
      .target        (target),
      .ratio_step    (step),
      .word_jump     (word_jump),
      .railed        (railed),
      .rail_high     (rail_high),
      .rail_low      (rail_low),
      .lock          (lock),
      .loss_event    (loss_event),
      .settling      (settling),
      .reacquire     (reacquire),
      .reacquire_up  (reacquire_up),
      .reacquire_down(reacquire_down),
      .cal_fail_event(cal_fail_event),
      .failures      (failures),
      .slip_fast     (slip_fast),
      .slip_slow     (slip_slow),
      .fb_seen       (fb_seen)
  );

endmodule
