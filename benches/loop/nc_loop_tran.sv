`timescale 1fs / 1fs

// d_cosim top of the transistor run: the loop logic alone. Every code line
// leaves for the transistor blocks, and ref_clk, early and fb come back.
// The 50 lines leave on two ports because a d_cosim port wider than 32 bits
// hangs ngspice. The deck's vector is the ports in order, each MSB first.
// iref_en and realign leave inverted and their bridges invert them back,
// because d_cosim outputs start at zero: the reference then runs and the MMD
// is held at the operating point, which does not converge otherwise.
module nc_loop_tran #(
    parameter integer RATIO_N     = 24,
    parameter integer PRESET_BAND = 128,
    parameter integer PRESET_FINE = 256,
    parameter integer PRESET_GEAR = 2,
    parameter integer GEAR_ACQ    = -1,
    parameter integer GEAR_MID    = -1,
    parameter integer GEAR_TRACK  = -1
) (
    input  logic [2:0]  din,
    output logic [31:0] dout_high,
    output logic [17:0] dout_low
);

  logic ref_clk;
  logic early;
  logic fb;

  assign ref_clk = din[2];
  assign early   = din[1];
  assign fb      = din[0];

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
  logic        done;

  assign {dout_high, dout_low} = {~iref_en, ring_run, ~realign, ratio, band, fine_t, fine_b, prop};

  nc_loop_logic #(
      .RATIO_N(RATIO_N), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
      .PRESET_GEAR(PRESET_GEAR), .GEAR_ACQ(GEAR_ACQ), .GEAR_MID(GEAR_MID),
      .GEAR_TRACK(GEAR_TRACK)
  ) logic_run (
      .ref_clk, .early, .fb, .band, .fine_t, .fine_b, .prop, .ratio, .realign, .ring_run,
      .iref_en, .lock, .loss_of_lock, .done
  );

endmodule
