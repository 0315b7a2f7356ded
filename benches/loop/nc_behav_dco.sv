`timescale 1fs / 1fs

// Behavioural DCO and MMD of the settling run, fitted to the transistor blocks
// at the corner. The DCO half period is recomputed from the present codes at
// every half cycle, and fb rises a fixed delay after every N-th rising DCO edge.
// The ring and the divider start together on a reference edge and the first fb
// edge follows it by the measured start-up latency, as on the transistors.
module nc_behav_dco #(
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
    input  logic [7:0]  band,
    input  logic [14:0] fine_t,
    input  logic [4:0]  fine_b,
    input  logic [14:0] prop,
    input  logic [3:0]  ratio,
    input  logic        ring_run,
    input  logic        realign,
    output logic        fb
);

  function automatic integer ones(input logic [14:0] code);
    ones = 0;
    for (int i = 0; i < 15; i++)
      ones += code[i];
  endfunction

  function automatic real period_fs();
    real fine_step;
    fine_step = real'(ones(fine_t) * 32 + fine_b) - real'(FINE_REF);
    period_fs = PERIOD_FS + FINE_FS * fine_step + FINE2_FS * fine_step * fine_step
              + PROP_FS * real'(ones(prop) - 8) + BAND_FS * real'(integer'(band) - BAND_REF);
  endfunction

  logic   running;
  integer count;
  integer modulus;
  real    start_fs;
  real    edge_fs;
  real    half_fs;
  real    wait_fs;

  assign running = ring_run && !realign;

  integer file;

  initial begin
    fb   = 1'b0;
    file = $fopen("fb_edges.txt", "w");
  end

  always @(fb) begin
    $fwrite(file, "f %0d %0d\n", $time, fb);
    $fflush(file);
  end

  // The reference edge that started the ring is taken from the bench's
  // reference grid, because ref_clk reaches us a time step late through the bridge.
  always @(posedge running) begin
    start_fs = REF_T0_FS + $floor(($realtime - REF_T0_FS) / REF_FS + 0.5) * REF_FS;
    edge_fs  = start_fs + LATENCY_FS - FB_DELAY_FS;
    count    = 0;
    modulus  = 16 + ratio;
    wait_fs  = edge_fs - $realtime;
    if (wait_fs > 0.0)
      #(wait_fs);

    while (running) begin
      if (count == 0) begin
        fb <= #(FB_DELAY_FS) 1'b1;
        modulus = 16 + ratio;
      end
      if (count == FB_HIGH)
        fb <= #(FB_DELAY_FS) 1'b0;
      count = (count + 1 == modulus) ? 0 : count + 1;

      half_fs = period_fs() / 2.0;
      edge_fs = edge_fs + half_fs;
      #(edge_fs - $realtime);
      half_fs = period_fs() / 2.0;
      edge_fs = edge_fs + half_fs;
      #(edge_fs - $realtime);
    end
    fb <= 1'b0;
  end

endmodule
