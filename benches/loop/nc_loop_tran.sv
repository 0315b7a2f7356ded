`timescale 1fs / 1fs

// d_cosim top of the transistor run: the loop logic alone, started in lock.
// The register writes and the warm-up run on a fast internal clock in the
// first picoseconds, while the code lines hold the levels that the ring and
// the MMD were handed over with. The first reference edge then loads the
// preset codes and releases the MMD, which already runs, and from there every
// line follows the logic.
// d_cosim outputs start at zero, so each line leaves XOR its held level and
// the deck's bridge for a line held high inverts it back. The 50 lines leave
// on two ports because a d_cosim port wider than 32 bits hangs ngspice.
// From reference edge MID_EDGE on (counted from the first edge after the
// load) the filter runs in its first intermediate gear, so that a phase step
// there draws fine kicks; the filter's state at that edge goes to gear.txt.
module nc_loop_tran #(
    parameter integer RATIO_N     = 24,
    parameter integer PRESET_BAND = 128,
    parameter integer PRESET_FINE = 256,
    parameter integer PRESET_FRAC = 0,
    parameter integer PRESET_GEAR = 2,
    parameter integer GEAR_ACQ    = -1,
    parameter integer GEAR_MID    = -1,
    parameter integer GEAR_TRACK  = -1,
    parameter integer MID_EDGE    = -1,
    parameter [49:0]  HELD        = 50'd0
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

  // fast start
  logic fast;
  logic started;
  logic live;
  logic clock;

  initial begin
    fast    = 1'b0;
    started = 1'b0;
    live    = 1'b0;
    while (!started) begin
      #1000 fast = 1'b1;
      #1000 fast = 1'b0;
    end
  end

  // The warm-up ends on the edge that sets the preset band, and the logic
  // loads the codes and releases the MMD on the next edge, a reference edge.
  always @(negedge fast)
    if (iref_en && band == 8'(PRESET_BAND))
      started = 1'b1;

  assign clock = started ? ref_clk : fast;

  // The lines follow the logic a femtosecond after the load, once every output
  // of that edge has settled, so that a line held at its new level never
  // glitches. The integrator's fraction is handed over then as well, because
  // the preset register holds whole codes.
  always @(posedge ring_run)
    if (started && !live) begin
      #1;
      live = 1'b1;
      logic_run.ctrl.u_filter.integ[11:0] = 12'(PRESET_FRAC);
    end

  // gear switch
  // The filter restarts its window on every tracking edge, so the gear starts
  // with a fresh window, and no window ends within the run.
  integer edge_count = -1;
  integer gear_file;

  always @(posedge clock)
    if (live && MID_EDGE >= 0) begin
      edge_count = edge_count + 1;
      if (edge_count == MID_EDGE) begin
        #1;
        logic_run.ctrl.u_filter.tracking = 1'b0;
        logic_run.ctrl.u_filter.gear = 3'd1;
        logic_run.ctrl.u_filter.kick = logic_run.ctrl.u_filter.first_mid;
        #1;
        gear_file = $fopen("gear.txt", "w");
        $fwrite(gear_file, "g %0d %0d %0d %0d %0d\n", edge_count, logic_run.ctrl.u_filter.integ,
                logic_run.ctrl.u_filter.sd_acc, logic_run.ctrl.u_filter.kick, logic_run.ctrl.u_filter.shift);
        $fclose(gear_file);
      end
    end

  logic [49:0] lines;

  assign lines = live ? {iref_en, ring_run, realign, ratio, band, fine_t, fine_b, prop} : HELD;
  assign {dout_high, dout_low} = lines ^ HELD;

  nc_loop_logic #(
      .RATIO_N(RATIO_N), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
      .PRESET_GEAR(PRESET_GEAR), .GEAR_ACQ(GEAR_ACQ), .GEAR_MID(GEAR_MID),
      .GEAR_TRACK(GEAR_TRACK)
  ) logic_run (
      .ref_clk(clock), .early, .fb, .band, .fine_t, .fine_b, .prop, .ratio, .realign, .ring_run,
      .iref_en, .lock, .loss_of_lock, .done
  );

endmodule
