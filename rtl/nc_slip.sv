`timescale 1ns / 1ps

// Cycle-slip counter. A Gray count of fb edges crosses into the reference
// domain and is compared with a count of reference edges, and in lock the
// difference flickers by one because fb sits on the reference edge. Two bases
// are kept: drift is the net count since the last rebase, and the slip pulses
// follow a base that moves one cycle with every slip they report.
module nc_slip #(
    parameter int HOLDOFF = 4
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              fb,
    input  logic              active,
    input  logic              rebase,
    output logic              slip_fast,
    output logic              slip_slow,
    output logic signed [3:0] drift,
    output logic [5:0]        fb_seen
);

  localparam int HW = $clog2(HOLDOFF + 1);

  // fb domain, reset is released while the ring is stopped
  logic [5:0] fb_count;
  logic [5:0] fb_count_next;
  logic [5:0] fb_gray;

  assign fb_count_next = fb_count + 6'd1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end
  end

  // synchroniser, only one Gray bit moves per fb edge
  logic [5:0] sync_meta;
  logic [5:0] sync_gray;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_meta <= '0;
      sync_gray <= '0;
    end else begin
      sync_meta <= fb_gray;
      sync_gray <= sync_meta;
    end
  end

  function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
    for (int i = 0; i < 6; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  // fb edges counted up to two reference edges ago, for the band search
  assign fb_seen = gray_to_binary(sync_gray);

  // difference against the reference count
  logic [3:0]        ref_count;
  logic [3:0]        difference;
  logic [3:0]        follow_base;
  logic [3:0]        lock_base;
  logic signed [3:0] follow_delta;
  logic signed [3:0] lock_delta;
  logic [HW-1:0]     holdoff_count;
  logic              ready;
  logic              first;

  assign difference   = fb_seen[3:0] - ref_count;
  assign follow_delta = $signed(difference - follow_base);
  assign lock_delta   = $signed(difference - lock_base);
  assign ready        = (holdoff_count == HW'(HOLDOFF));
  assign first        = (holdoff_count == HW'(HOLDOFF - 1));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count     <= '0;
      follow_base   <= '0;
      lock_base     <= '0;
      holdoff_count <= '0;
      slip_fast     <= 1'b0;
      slip_slow     <= 1'b0;
      drift         <= '0;
    end else begin
      ref_count <= ref_count + 4'd1;
      slip_fast <= 1'b0;
      slip_slow <= 1'b0;

      if (!active) begin
        holdoff_count <= '0;
        drift         <= '0;
      end else if (!ready) begin
        holdoff_count <= holdoff_count + HW'(1);
        drift         <= '0;
        if (first) begin
          follow_base <= difference;
          lock_base   <= difference;
        end
      end else begin
        if (follow_delta >= 4'sd2) begin
          slip_fast   <= 1'b1;
          follow_base <= follow_base + 4'd1;
        end else if (follow_delta <= -4'sd2) begin
          slip_slow   <= 1'b1;
          follow_base <= follow_base - 4'd1;
        end

        if (rebase) begin
          lock_base <= difference;
          drift     <= '0;
        end else begin
          drift <= lock_delta;
        end
      end
    end
  end

endmodule
