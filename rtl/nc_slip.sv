`timescale 1ns / 1ps

// Cycle-slip counter. A Gray-coded count of fb edges crosses into the
// reference domain through two flops and is compared with a count of
// reference edges. In lock the fb edge sits on the reference edge, so the
// difference flickers by one. A move of two or more within a window is a slip.
module nc_slip #(
    parameter int WINDOW  = 64,
    parameter int HOLDOFF = 4
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic fb,
    input  logic active,
    output logic slip
);

  localparam int WW = $clog2(WINDOW);
  localparam int HW = $clog2(HOLDOFF + 1);

  // fb domain, reset is released while the ring is stopped
  logic [3:0] fb_count;
  logic [3:0] fb_count_next;
  logic [3:0] fb_gray;

  assign fb_count_next = fb_count + 4'd1;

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
  logic [3:0] sync_meta;
  logic [3:0] sync_gray;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_meta <= '0;
      sync_gray <= '0;
    end else begin
      sync_meta <= fb_gray;
      sync_gray <= sync_meta;
    end
  end

  // Gray to binary
  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    for (int i = 0; i < 4; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  logic [3:0] fb_seen;

  assign fb_seen = gray_to_binary(sync_gray);

  // comparison with the reference count
  logic [3:0]    ref_count;
  logic [3:0]    difference;
  logic [3:0]    window_start;
  logic [3:0]    delta;
  logic [WW-1:0] window_count;
  logic [HW-1:0] holdoff_count;
  logic          ready;

  assign difference = fb_seen - ref_count;
  assign delta      = difference - window_start;
  assign ready      = (holdoff_count == HW'(HOLDOFF));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count     <= '0;
      window_start  <= '0;
      window_count  <= '0;
      holdoff_count <= '0;
      slip          <= 1'b0;
    end else begin
      ref_count <= ref_count + 4'd1;
      slip      <= 1'b0;

      if (!active) begin
        holdoff_count <= '0;
        window_count  <= '0;
      end else if (!ready) begin
        holdoff_count <= holdoff_count + HW'(1);
        window_count  <= '0;
      end else begin
        window_count <= (window_count == WW'(WINDOW - 1)) ? '0 : window_count + WW'(1);
        if (window_count == '0)
          window_start <= difference;
        else
          slip <= (delta != 4'd0) && (delta != 4'd1) && (delta != 4'hF);
      end
    end
  end

endmodule
