`timescale 1fs / 1fs

// d_cosim top of the transistor run: the loop logic alone. Every code line
// leaves for the transistor blocks, and ref_clk, early and fb come back.
// The first element of each vector in the deck is its most significant bit.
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
    output logic [49:0] dout
);

  logic ref_clk;
  logic early;
  logic fb;

  assign ref_clk = din[2];
  assign early   = din[1];
  assign fb      = din[0];

  logic        rst_n;
  logic        reg_wr;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        enabled;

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

  assign dout = {~iref_en, ring_run, ~realign, ratio, band, fine_t, fine_b, prop};

  nc_loop_regs #(
      .RATIO_N(RATIO_N), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
      .PRESET_GEAR(PRESET_GEAR), .GEAR_ACQ(GEAR_ACQ), .GEAR_MID(GEAR_MID),
      .GEAR_TRACK(GEAR_TRACK)
  ) regs (
      .ref_clk, .rst_n, .reg_wr, .reg_addr, .reg_wdata, .enabled
  );

  nc_ctrl ctrl (
      .ref_clk, .rst_n, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata, .early, .fb,
      .band, .fine_t, .fine_b, .prop, .ratio, .realign, .ring_run, .iref_en,
      .lock, .loss_of_lock
  );

  nc_loop_log log (
      .ref_clk, .early, .band, .fine_t, .fine_b, .prop, .ratio, .realign, .ring_run,
      .iref_en, .lock, .loss_of_lock, .status(reg_rdata), .done
  );

endmodule
