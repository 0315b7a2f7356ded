`timescale 1ns / 1ps

// Lock and loss-of-lock detector. Lock is asserted when, in the tracking gear,
// the integrator holds within LOCK_SPREAD LSB of its mean for LOCK_WINDOW
// cycles with no cycle slip. Once locked, loss of lock fires on an integrator
// slew or a decision sum beyond its limit within LOSS_WINDOW cycles, or on any
// slip, except during a ratio step until it settles or SETTLE_LIMIT cycles pass.
module nc_lockdet #(
    parameter int LOCK_WINDOW  = 64,
    parameter int LOCK_SPREAD  = 2,
    parameter int LOSS_WINDOW  = 256,
    parameter int SLEW_LIMIT   = 16,
    parameter int DSUM_LIMIT   = 48,
    parameter int SETTLE_LIMIT = 200,
    parameter int SLIP_WINDOW  = 64
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       run,
    input  logic [1:0] gear,
    input  logic [8:0] fine,
    input  logic       early,
    input  logic       fb,
    input  logic       ratio_step,

    output logic       lock,
    output logic       loss_event,
    output logic       settling
);

  localparam logic [1:0] GEAR_TRACK = 2'd2;

  localparam int LW = $clog2(LOCK_WINDOW);
  localparam int LSW = 9 + LW;
  localparam int DW = $clog2(LOSS_WINDOW) + 2;
  localparam int TW = $clog2(SETTLE_LIMIT + 1);

  // cycle slips
  logic slip;

  nc_slip #(
      .WINDOW(SLIP_WINDOW)
  ) u_slip (
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .fb     (fb),
      .active (run),
      .slip   (slip)
  );

  // lock window
  logic [LW-1:0]  lock_count;
  logic [LSW-1:0] lock_sum;
  logic [8:0]     lock_min;
  logic [8:0]     lock_max;
  logic           lock_slipped;

  logic [LSW-1:0] lock_sum_next;
  logic [8:0]     lock_min_next;
  logic [8:0]     lock_max_next;
  logic           lock_window_end;
  logic           qualified;

  assign lock_sum_next   = lock_sum + LSW'(fine);
  assign lock_min_next   = (fine < lock_min) ? fine : lock_min;
  assign lock_max_next   = (fine > lock_max) ? fine : lock_max;
  assign lock_window_end = (lock_count == LW'(LOCK_WINDOW - 1));

  // within the spread of the mean: extremes against the sum
  assign qualified = lock_window_end && !lock_slipped && !slip
                  && ((LSW'(lock_max_next) << LW) - lock_sum_next <= LSW'(LOCK_WINDOW * LOCK_SPREAD))
                  && (lock_sum_next - (LSW'(lock_min_next) << LW) <= LSW'(LOCK_WINDOW * LOCK_SPREAD));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_count   <= '0;
      lock_sum     <= '0;
      lock_min     <= 9'd511;
      lock_max     <= 9'd0;
      lock_slipped <= 1'b0;
    end else if (!run || gear != GEAR_TRACK || lock_window_end) begin
      lock_count   <= '0;
      lock_sum     <= '0;
      lock_min     <= 9'd511;
      lock_max     <= 9'd0;
      lock_slipped <= 1'b0;
    end else begin
      lock_count   <= lock_count + LW'(1);
      lock_sum     <= lock_sum_next;
      lock_min     <= lock_min_next;
      lock_max     <= lock_max_next;
      lock_slipped <= lock_slipped || slip;
    end
  end

  // loss-of-lock window
  logic                 armed;
  logic [DW-1:0]        loss_count;
  logic [8:0]           loss_start;
  logic signed [DW-1:0] loss_dsum;

  logic signed [DW-1:0] loss_dsum_next;
  logic signed [9:0]    slew;
  logic                 slewed;
  logic                 biased;
  logic                 lost;

  assign loss_dsum_next = early ? loss_dsum + DW'(1) : loss_dsum - DW'(1);
  assign slew   = $signed({1'b0, fine}) - $signed({1'b0, loss_start});
  assign slewed = (loss_count != '0)
               && ((slew > 10'(SLEW_LIMIT)) || (slew < -10'(SLEW_LIMIT)));
  assign biased = (loss_count != '0)
               && ((loss_dsum_next > DW'(DSUM_LIMIT)) || (loss_dsum_next < -DW'(DSUM_LIMIT)));
  assign lost   = run && armed && (slip || slewed || biased);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_count <= '0;
      loss_start <= '0;
      loss_dsum  <= '0;
    end else if (!armed || lost) begin
      loss_count <= '0;
    end else begin
      loss_count <= (loss_count == DW'(LOSS_WINDOW - 1)) ? '0 : loss_count + DW'(1);
      if (loss_count == '0) begin
        loss_start <= fine;
        loss_dsum  <= early ? DW'(1) : -DW'(1);
      end else begin
        loss_dsum <= loss_dsum_next;
      end
    end
  end

  // lock, arming and ratio-step settling
  logic [TW-1:0] settle_count;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      armed        <= 1'b0;
      settling     <= 1'b0;
      settle_count <= '0;
      loss_event   <= 1'b0;
    end else if (!run) begin
      lock         <= 1'b0;
      armed        <= 1'b0;
      settling     <= 1'b0;
      settle_count <= '0;
      loss_event   <= 1'b0;
    end else begin
      loss_event <= lost;

      if (lost) begin
        lock     <= 1'b0;
        armed    <= 1'b0;
        settling <= 1'b0;
      end else if (ratio_step) begin
        armed        <= 1'b0;
        settling     <= 1'b1;
        settle_count <= '0;
      end else if (qualified) begin
        lock     <= 1'b1;
        armed    <= 1'b1;
        settling <= 1'b0;
      end else if (settling && settle_count != TW'(SETTLE_LIMIT)) begin
        settle_count <= settle_count + TW'(1);
        if (settle_count == TW'(SETTLE_LIMIT - 1))
          armed <= lock;
      end
    end
  end

endmodule
