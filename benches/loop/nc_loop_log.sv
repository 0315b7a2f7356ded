`timescale 1fs / 1fs

// Cycle records of a loop run, one line a rising reference edge in records.txt:
// c cycle time_fs band fine prop early lock loss_of_lock status run ratio
// The codes are those of the cycle that ends at the edge, and early is the
// decision that the filter takes at it. done rises once lock has held HOLD cycles.
module nc_loop_log #(
    parameter integer HOLD = 200
) (
    input  logic        ref_clk,
    input  logic        early,
    input  logic [7:0]  band,
    input  logic [14:0] fine_t,
    input  logic [4:0]  fine_b,
    input  logic [14:0] prop,
    input  logic [3:0]  ratio,
    input  logic        realign,
    input  logic        ring_run,
    input  logic        iref_en,
    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic [15:0] status,
    output logic        done
);

  function automatic integer ones(input logic [14:0] code);
    ones = 0;
    for (int i = 0; i < 15; i++)
      ones += code[i];
  endfunction

  integer file;
  integer cycle;
  integer held;

  initial begin
    file  = $fopen("records.txt", "w");
    cycle = 0;
    held  = 0;
    done  = 1'b0;
  end

  always @(posedge ref_clk) begin
    $fwrite(file, "c %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle, $time, band,
            ones(fine_t) * 32 + fine_b, prop, early, lock, loss_of_lock, status,
            {iref_en, ring_run, realign}, ratio);
    $fflush(file);
    cycle = cycle + 1;
    held  = lock ? held + 1 : 0;
    if (held >= HOLD)
      done = 1'b1;
  end

endmodule
