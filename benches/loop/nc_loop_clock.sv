`timescale 1fs / 1fs

// Logic alone on an ideal reference, to find the reference edge on which the
// preset start releases the ring and the MMD before a loop run is placed.
module nc_loop_clock #(
    parameter integer RATIO_N     = 24,
    parameter integer PRESET_BAND = 128,
    parameter integer PRESET_FINE = 256,
    parameter integer PRESET_GEAR = 0,
    parameter integer GEAR_ACQ    = -1,
    parameter integer GEAR_MID    = -1,
    parameter integer GEAR_TRACK  = -1,
    parameter integer CYCLES      = 64
);

  logic        ref_clk;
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

  nc_loop_logic #(
      .RATIO_N(RATIO_N), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
      .PRESET_GEAR(PRESET_GEAR), .GEAR_ACQ(GEAR_ACQ), .GEAR_MID(GEAR_MID),
      .GEAR_TRACK(GEAR_TRACK)
  ) logic_run (
      .ref_clk, .early(1'b0), .fb(1'b0), .band, .fine_t, .fine_b, .prop, .ratio, .realign, .ring_run,
      .iref_en, .lock, .loss_of_lock, .done
  );

  initial begin
    ref_clk = 1'b0;
    #1000000;
    repeat (CYCLES) begin
      ref_clk = 1'b1;
      #2000000;
      ref_clk = 1'b0;
      #2000000;
    end
    $finish;
  end

endmodule
