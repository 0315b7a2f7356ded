`timescale 1ns / 1ps

// PI loop filter with a three-gear ladder. Each reference edge takes the
// decision of the previous edge and moves a fractional integrator, which a
// first-order sigma-delta turns into the 9-bit fine code, while acquisition
// and the intermediate gear kick the fine code and tracking kicks prop about
// 8 units. A gear steps down once the integrator holds within 1 LSB of its
// mean over 16 cycles, and the integrator then takes over the error that the
// old kick was holding, which is the kick times the window's mean decision.
module nc_filter #(
    parameter int FRAC = 12
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        run,
    input  logic        load,
    input  logic [8:0]  load_fine,
    input  logic [1:0]  load_gear,
    input  logic        reenter,
    input  logic        early,

    input  logic [6:0]  acq_kick,
    input  logic [3:0]  acq_shift,
    input  logic [6:0]  mid_kick,
    input  logic [3:0]  mid_shift,
    input  logic [2:0]  track_kick,
    input  logic [3:0]  track_shift,

    output logic [14:0] fine_t,
    output logic [4:0]  fine_b,
    output logic [14:0] prop,
    output logic [8:0]  fine,
    output logic [1:0]  gear
);

  localparam logic [1:0] GEAR_ACQ   = 2'd0;
  localparam logic [1:0] GEAR_MID   = 2'd1;
  localparam logic [1:0] GEAR_TRACK = 2'd2;

  localparam int IW = 9 + FRAC;
  localparam int SW = IW + 4;
  localparam logic signed [SW-1:0] INTEG_MAX = SW'((1 << IW) - 1);

  logic [IW-1:0]   integ;
  logic [FRAC-1:0] sd_acc;

  // settling window
  logic [3:0]         win_count;
  logic [12:0]        win_sum;
  logic [8:0]         win_min;
  logic [8:0]         win_max;
  logic signed [5:0]  win_dsum;

  assign fine = integ[IW-1:FRAC];

  // gear settings
  logic [6:0] kick;
  logic [3:0] shift;

  always_comb begin
    case (gear)
      GEAR_ACQ: begin
        kick  = acq_kick;
        shift = acq_shift;
      end
      GEAR_MID: begin
        kick  = mid_kick;
        shift = mid_shift;
      end
      default: begin
        kick  = 7'd0;
        shift = track_shift;
      end
    endcase
  end

  // window with this cycle's sample
  logic [12:0]       next_sum;
  logic [8:0]        next_min;
  logic [8:0]        next_max;
  logic signed [5:0] next_dsum;
  logic              window_end;
  logic              settled;
  logic              step_down;

  assign next_sum   = win_sum + 13'(fine);
  assign next_min   = (fine < win_min) ? fine : win_min;
  assign next_max   = (fine > win_max) ? fine : win_max;
  assign next_dsum  = early ? win_dsum + 6'sd1 : win_dsum - 6'sd1;
  assign window_end = (win_count == 4'd15);

  // Every sample lies within 1 LSB of the mean when the extremes do, so the
  // test needs only the sum and the extremes. A window of one-sided decisions
  // means the kick was not holding the error, so it never counts as settled.
  assign settled = ({next_max, 4'd0} - next_sum <= 13'd16)
                && (next_sum - {next_min, 4'd0} <= 13'd16)
                && (next_dsum != 6'sd16) && (next_dsum != -6'sd16);
  assign step_down = window_end && settled && (gear != GEAR_TRACK);

  // integrator update
  logic signed [SW-1:0] gain;
  logic signed [SW-1:0] correction;
  logic signed [SW-1:0] integ_sum;
  logic [IW-1:0]        integ_next;

  assign gain = SW'((1 << FRAC) >> shift);

  // kick * dsum / 16 LSB, in integrator units
  always_comb begin
    correction = '0;
    if (step_down)
      correction = (SW'($signed({1'b0, kick})) * SW'(next_dsum)) <<< (FRAC - 4);
  end

  assign integ_sum = SW'($signed({1'b0, integ})) + (early ? gain : -gain) + correction;

  assign integ_next = (integ_sum < 0) ? '0
                    : (integ_sum > INTEG_MAX) ? INTEG_MAX[IW-1:0]
                    : integ_sum[IW-1:0];

  // sigma-delta and fine kick
  logic [FRAC:0]      sd_sum;
  logic signed [11:0] fine_kick;
  logic signed [11:0] fine_sum;
  logic [8:0]         fine_code;

  assign sd_sum    = {1'b0, sd_acc} + {1'b0, integ_next[FRAC-1:0]};

  assign fine_kick = (gear == GEAR_TRACK) ? 12'sd0
                   : early ? 12'($signed({1'b0, kick})) : -12'($signed({1'b0, kick}));
  assign fine_sum  = 12'($signed({1'b0, integ_next[IW-1:FRAC]}))
                   + 12'($signed({1'b0, sd_sum[FRAC]})) + fine_kick;

  assign fine_code = (fine_sum < 0) ? 9'd0
                   : (fine_sum > 12'sd511) ? 9'd511
                   : fine_sum[8:0];

  // prop units about the rest of 8
  logic [3:0] prop_units;

  assign prop_units = (gear != GEAR_TRACK) ? 4'd8
                    : early ? 4'd8 + {1'b0, track_kick} : 4'd8 - {1'b0, track_kick};

  // thermometer decode of the next codes
  function automatic logic [14:0] thermometer(input logic [3:0] units);
    for (int i = 0; i < 15; i++)
      thermometer[i] = (units > 4'(i));
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      integ     <= IW'(256) << FRAC;
      sd_acc    <= '0;
      gear      <= GEAR_ACQ;
      win_count <= '0;
      win_sum   <= '0;
      win_min   <= 9'd511;
      win_max   <= 9'd0;
      win_dsum  <= '0;
      fine_t    <= thermometer(4'd8);
      fine_b    <= 5'd0;
      prop      <= thermometer(4'd8);
    end else if (load) begin
      integ     <= IW'(load_fine) << FRAC;
      sd_acc    <= '0;
      gear      <= (load_gear > GEAR_TRACK) ? GEAR_TRACK : load_gear;
      win_count <= '0;
      win_sum   <= '0;
      win_min   <= 9'd511;
      win_max   <= 9'd0;
      win_dsum  <= '0;
      fine_t    <= thermometer(load_fine[8:5]);
      fine_b    <= load_fine[4:0];
      prop      <= thermometer(4'd8);
    end else if (reenter) begin
      gear      <= GEAR_MID;
      win_count <= '0;
      win_sum   <= '0;
      win_min   <= 9'd511;
      win_max   <= 9'd0;
      win_dsum  <= '0;
      prop      <= thermometer(4'd8);
    end else if (run) begin
      integ  <= integ_next;
      sd_acc <= sd_sum[FRAC-1:0];
      fine_t <= thermometer(fine_code[8:5]);
      fine_b <= fine_code[4:0];
      prop   <= thermometer(prop_units);

      if (window_end) begin
        win_count <= '0;
        win_sum   <= '0;
        win_min   <= 9'd511;
        win_max   <= 9'd0;
        win_dsum  <= '0;
      end else begin
        win_count <= win_count + 4'd1;
        win_sum   <= next_sum;
        win_min   <= next_min;
        win_max   <= next_max;
        win_dsum  <= next_dsum;
      end

      if (step_down)
        gear <= gear + 2'd1;
    end else begin
      fine_t <= thermometer(fine[8:5]);
      fine_b <= fine[4:0];
      prop   <= thermometer(4'd8);
    end
  end

endmodule
