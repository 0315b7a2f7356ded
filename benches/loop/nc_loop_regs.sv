`timescale 1fs / 1fs

// Register writes of a loop run: reset for two reference cycles, then the ratio,
// the gear fields, the preset codes and enable with preset, one write a cycle.
// A gear word below zero is left at its reset value. Afterwards the port reads
// STATUS, so reg_rdata carries lock, the sticky flags and the gear.
module nc_loop_regs #(
    parameter integer RATIO_N     = 24,
    parameter integer PRESET_BAND = 128,
    parameter integer PRESET_FINE = 256,
    parameter integer PRESET_GEAR = 0,
    parameter integer GEAR_ACQ    = -1,
    parameter integer GEAR_MID    = -1,
    parameter integer GEAR_TRACK  = -1
) (
    input  logic        ref_clk,
    output logic        rst_n,
    output logic        reg_wr,
    output logic [3:0]  reg_addr,
    output logic [15:0] reg_wdata,
    output logic        enabled
);

  localparam integer WRITES = 8;

  logic [3:0]  address [WRITES];
  logic [15:0] data    [WRITES];
  logic        wanted  [WRITES];
  integer      cycle;
  integer      slot;

  initial begin
    address[0] = 4'h1; data[0] = 16'(RATIO_N);     wanted[0] = 1'b1;
    address[1] = 4'h2; data[1] = 16'(GEAR_ACQ);    wanted[1] = GEAR_ACQ >= 0;
    address[2] = 4'h3; data[2] = 16'(GEAR_MID);    wanted[2] = GEAR_MID >= 0;
    address[3] = 4'h4; data[3] = 16'(GEAR_TRACK);  wanted[3] = GEAR_TRACK >= 0;
    address[4] = 4'h5; data[4] = 16'(PRESET_BAND); wanted[4] = 1'b1;
    address[5] = 4'h6; data[5] = 16'(PRESET_FINE); wanted[5] = 1'b1;
    address[6] = 4'h7; data[6] = 16'(PRESET_GEAR); wanted[6] = 1'b1;
    address[7] = 4'h0; data[7] = 16'h0003;         wanted[7] = 1'b1;

    rst_n     = 1'b1;
    reg_wr    = 1'b0;
    reg_addr  = 4'h8;
    reg_wdata = 16'h0000;
    enabled   = 1'b0;
    cycle     = 0;
    slot      = 0;
    #1 rst_n  = 1'b0;
  end

  always @(posedge ref_clk)
    cycle = cycle + 1;

  // drive on the falling edge, the block writes on the rising one
  always @(negedge ref_clk) begin
    if (cycle == 2)
      rst_n = 1'b1;

    reg_wr   = 1'b0;
    reg_addr = 4'h8;
    if (cycle >= 3) begin
      while (slot < WRITES && !wanted[slot])
        slot = slot + 1;
      if (slot < WRITES) begin
        reg_wr    = 1'b1;
        reg_addr  = address[slot];
        reg_wdata = data[slot];
        enabled   = (slot == WRITES - 1);
        slot      = slot + 1;
      end
    end
  end

endmodule
