`timescale 1fs / 1fs

// d_cosim top of the settling run: the loop logic with the behavioural DCO and
// MMD. Only fb leaves for the transistor detector, and done tells ngspice to
// stop once lock has held for HOLD cycles.
module nc_loop_settle #(
    parameter integer RATIO_N     = 24,
    parameter integer PRESET_BAND = 128,
    parameter integer PRESET_FINE = 256,
    parameter integer PRESET_GEAR = 0,
    parameter integer GEAR_ACQ    = -1,
    parameter integer GEAR_MID    = -1,
    parameter integer GEAR_TRACK  = -1,
    parameter integer HOLD        = 200,
    parameter real    PERIOD_FS   = 166666.7,
    parameter integer BAND_REF    = 128,
    parameter integer FINE_REF    = 256,
    parameter real    FINE_FS     = 20.0,
    parameter real    FINE2_FS    = 0.0,
    parameter real    PROP_FS     = 2.5,
    parameter real    BAND_FS     = 2000.0,
    parameter real    LATENCY_FS  = 4.2e6,
    parameter real    FB_DELAY_FS = 30000.0,
    parameter integer FB_HIGH     = 10,
    parameter real    REF_T0_FS   = 1.0e6,
    parameter real    REF_FS      = 4.0e6
) (
    input  logic [1:0] din,
    output logic [1:0] dout
);

  logic ref_clk;
  logic early;
  logic fb;
  logic done;

  assign ref_clk = din[1];
  assign early   = din[0];
  assign dout    = {fb, done};

  logic [7:0]  band;
  logic [14:0] fine_t;
  logic [4:0]  fine_b;
  logic [14:0] prop;
  logic [3:0]  ratio;
  logic        realign;
  logic        ring_run;
  logic        iref_en;
  logic        lock;
  logic        loss_of_lock;

  nc_loop_logic #(
      .RATIO_N(RATIO_N), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
      .PRESET_GEAR(PRESET_GEAR), .GEAR_ACQ(GEAR_ACQ), .GEAR_MID(GEAR_MID),
      .GEAR_TRACK(GEAR_TRACK), .HOLD(HOLD)
  ) logic_run (
      .ref_clk, .early, .fb, .band, .fine_t, .fine_b, .prop, .ratio, .realign, .ring_run,
      .iref_en, .lock, .loss_of_lock, .done
  );

  nc_behav_dco #(
      .PERIOD_FS(PERIOD_FS), .BAND_REF(BAND_REF), .FINE_REF(FINE_REF),
      .FINE_FS(FINE_FS), .FINE2_FS(FINE2_FS), .PROP_FS(PROP_FS), .BAND_FS(BAND_FS),
      .LATENCY_FS(LATENCY_FS), .FB_DELAY_FS(FB_DELAY_FS), .FB_HIGH(FB_HIGH),
      .REF_T0_FS(REF_T0_FS), .REF_FS(REF_FS)
  ) dco (
      .band, .fine_t, .fine_b, .prop, .ratio, .ring_run, .realign, .fb
  );

endmodule
