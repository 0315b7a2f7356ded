`timescale 1fs / 1fs

// Loop logic of a bench run: the register writes of the start, nc_ctrl and the cycle records.
module nc_loop_logic #(
    parameter integer RATIO_N     = 24,
    parameter integer PRESET_BAND = 128,
    parameter integer PRESET_FINE = 256,
    parameter integer PRESET_GEAR = 0,
    parameter integer GEAR_ACQ    = -1,
    parameter integer GEAR_MID    = -1,
    parameter integer GEAR_TRACK  = -1,
    parameter integer HOLD        = 200
) (
    input  logic        ref_clk,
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
    output logic        loss_of_lock,
    output logic        done
);

  logic        rst_n;
  logic        reg_wr;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        enabled;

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

  nc_loop_log #(.HOLD(HOLD)) log (
      .ref_clk, .early, .band, .fine_t, .fine_b, .prop, .ratio, .realign, .ring_run,
      .iref_en, .lock, .loss_of_lock, .status(reg_rdata), .done
  );

endmodule
