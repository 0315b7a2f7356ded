`timescale 1ns / 1ps

// Register block of the loop logic. Writes land on the rising reference edge
// with reg_wr high and reads are a plain mux on reg_addr. A write that the
// loop cannot use (a ratio outside 16..24, a gear setting outside its range,
// a bit set beyond a field, a reserved or read-only address) changes nothing
// and sets the sticky bad_write. Sticky status bits clear on a write of one.
//
// Ports of nc_ctrl, all at the reference rate:
//
//   ref_clk, rst_n     in   reference clock, asynchronous reset
//   reg_wr, reg_addr   in   register write strobe, address [3:0]
//   reg_wdata          in   write data [15:0]
//   reg_rdata          out  read data [15:0], a mux on reg_addr
//   early              in   retimed decision, 1 when fb led the reference
//   fb                 in   divided clock, counted for slips and search trials
//   band               out  capacitor bank code [7:0], 0 fastest
//   fine_t, fine_b     out  fine code, thermometer [14:0] of 32 LSB and binary [4:0]
//   prop               out  proportional kick [14:0], thermometer resting at 8 units
//   ratio              out  MMD modulus - 16 [3:0]
//   realign            out  MMD hold
//   ring_run           out  ring enable
//   iref_en            out  current reference enable
//   lock, loss_of_lock out  flags, also in STATUS
//
// The MMD latches ratio while it is open, and its first fb edge after a
// release comes FIRST_EDGE DCO periods (15.5) after the ring starts, which is
// RESTART_DELAY (70/4096 of a reference cycle) after the releasing edge. During the band
// search ratio carries the trial moduli, and after a searched start or any
// reacquisition two alignment moduli for the first two fb cycles. A preset
// start releases the MMD at N - 16, for a first fb edge placed from outside.
// A model of the DCO and MMD must hold both figures at the values of
// nc_ctrl's parameters.
//
//   addr  name         fields                                     access
//   0x0   CTRL         [0] enable, [1] preset                     rw
//   0x1   RATIO        [4:0] N, 16..24                            rw
//   0x2   GEAR_ACQ     [6:0] kick in LSB 16..64, [11:8] shift     rw
//   0x3   GEAR_MID     [11:8] shift of the first intermediate     rw
//   0x4   GEAR_TRACK   [2:0] kick in prop units, [11:8] shift     rw
//   0x5   PRESET_BAND  [7:0]                                      rw
//   0x6   PRESET_FINE  [8:0]                                      rw
//   0x7   PRESET_GEAR  [1:0] acquisition, intermediate, tracking  rw
//   0x8   STATUS       [0] lock, [1] loss_of_lock, [2] settling,  r, w1c
//                      [3] cal_fail, [4] bad_write, [7:6] gear
//                      class, [10:8] gear, [12:11] failures
//   0x9   BAND         [7:0] band code                            r
//   0xA   FINE         [8:0] integrator, whole LSB                r
//   0xB   BAND_STEP    [8:0] band step in fine LSB, learned       r
//   0xC   FINE_GAIN    [15:0] fine LSB per unit of f, learned     r
//   0xD-F reserved
module nc_regs (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        reg_wr,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        preset,
    output logic [4:0]  target,
    output logic [6:0]  acq_kick,
    output logic [3:0]  acq_shift,
    output logic [3:0]  mid_shift,
    output logic [2:0]  track_kick,
    output logic [3:0]  track_shift,
    output logic [7:0]  preset_band,
    output logic [8:0]  preset_fine,
    output logic [1:0]  preset_gear,

    input  logic        lock,
    input  logic        loss_event,
    input  logic        settling,
    input  logic        cal_fail_event,
    input  logic [2:0]  gear,
    input  logic [1:0]  gear_class,
    input  logic [1:0]  failures,
    input  logic [7:0]  band,
    input  logic [8:0]  fine,
    input  logic [8:0]  band_step,
    input  logic [15:0] fine_gain,

    output logic        loss_of_lock
);

  localparam logic [3:0] ADDR_CTRL        = 4'h0;
  localparam logic [3:0] ADDR_RATIO       = 4'h1;
  localparam logic [3:0] ADDR_GEAR_ACQ    = 4'h2;
  localparam logic [3:0] ADDR_GEAR_MID    = 4'h3;
  localparam logic [3:0] ADDR_GEAR_TRACK  = 4'h4;
  localparam logic [3:0] ADDR_PRESET_BAND = 4'h5;
  localparam logic [3:0] ADDR_PRESET_FINE = 4'h6;
  localparam logic [3:0] ADDR_PRESET_GEAR = 4'h7;
  localparam logic [3:0] ADDR_STATUS      = 4'h8;
  localparam logic [3:0] ADDR_BAND        = 4'h9;
  localparam logic [3:0] ADDR_FINE        = 4'hA;
  localparam logic [3:0] ADDR_BAND_STEP   = 4'hB;
  localparam logic [3:0] ADDR_FINE_GAIN   = 4'hC;

  // Reset setting of the tracking gear, one for every corner. Under the
  // estimated DCO noise it tracks at 4 to 8 MHz, and a weaker integral path
  // leaves the phase one-sided for long enough to trip the decision sums.
  localparam logic [2:0] TRACK_KICK_RESET  = 3'd3;
  localparam logic [3:0] TRACK_SHIFT_RESET = 4'd4;

  logic [4:0] ratio_n;
  logic       cal_fail;
  logic       bad_write;

  // the sequencer takes the ratio to the MMD once a step is predicted
  assign target = ratio_n;

  // write decode
  logic       status_write;
  logic       usable;
  logic [6:0] new_kick;
  logic [3:0] new_shift;

  assign status_write = reg_wr && (reg_addr == ADDR_STATUS);
  assign new_kick     = reg_wdata[6:0];
  assign new_shift    = reg_wdata[11:8];

  // Acquisition kicks run 16 to 64 LSB and tracking kicks 1 to 7 prop units.
  // Shifts beyond 10 leave too little integral gain to follow drift, and a
  // tracking gain above a quarter of its kick (kick * 2^shift < 32 in prop
  // units) takes over from the kick and never qualifies lock.
  logic ctrl_ok;
  logic ratio_ok;
  logic acq_ok;
  logic mid_ok;
  logic track_ok;
  logic band_ok;
  logic fine_ok;
  logic gear_ok;

  assign ctrl_ok  = (reg_wdata[15:2] == '0);
  assign ratio_ok = (reg_wdata >= 16'd16) && (reg_wdata <= 16'd24);
  assign acq_ok   = (reg_wdata[15:12] == '0) && !reg_wdata[7]
                 && (new_kick >= 7'd16) && (new_kick <= 7'd64) && (new_shift <= 4'd10);
  assign mid_ok   = (reg_wdata[15:12] == '0) && (reg_wdata[7:0] == '0) && (new_shift <= 4'd10);
  assign track_ok = (reg_wdata[15:12] == '0) && (reg_wdata[7:3] == '0) && (reg_wdata[2:0] != '0)
                 && (new_shift <= 4'd10) && ((14'(reg_wdata[2:0]) << new_shift) >= 14'd32);
  assign band_ok  = (reg_wdata[15:8] == '0);
  assign fine_ok  = (reg_wdata[15:9] == '0);
  assign gear_ok  = (reg_wdata <= 16'd2);

  assign usable = (reg_addr == ADDR_CTRL)        ? ctrl_ok
                : (reg_addr == ADDR_RATIO)       ? ratio_ok
                : (reg_addr == ADDR_GEAR_ACQ)    ? acq_ok
                : (reg_addr == ADDR_GEAR_MID)    ? mid_ok
                : (reg_addr == ADDR_GEAR_TRACK)  ? track_ok
                : (reg_addr == ADDR_PRESET_BAND) ? band_ok
                : (reg_addr == ADDR_PRESET_FINE) ? fine_ok
                : (reg_addr == ADDR_PRESET_GEAR) ? gear_ok
                : (reg_addr == ADDR_STATUS);

  // control and gear fields
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      preset      <= 1'b0;
      ratio_n     <= 5'd16;
      acq_kick    <= 7'd32;
      acq_shift   <= 4'd2;
      mid_shift   <= 4'd2;
      track_kick  <= TRACK_KICK_RESET;
      track_shift <= TRACK_SHIFT_RESET;
      preset_band <= 8'd128;
      preset_fine <= 9'd256;
      preset_gear <= 2'd0;
    end else begin
      if (reg_wr && usable) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable <= reg_wdata[0];
            preset <= reg_wdata[1];
          end
          ADDR_RATIO:       ratio_n <= reg_wdata[4:0];
          ADDR_GEAR_ACQ: begin
            acq_kick  <= reg_wdata[6:0];
            acq_shift <= reg_wdata[11:8];
          end
          ADDR_GEAR_MID:    mid_shift <= reg_wdata[11:8];
          ADDR_GEAR_TRACK: begin
            track_kick  <= reg_wdata[2:0];
            track_shift <= reg_wdata[11:8];
          end
          ADDR_PRESET_BAND: preset_band <= reg_wdata[7:0];
          ADDR_PRESET_FINE: preset_fine <= reg_wdata[8:0];
          ADDR_PRESET_GEAR: preset_gear <= reg_wdata[1:0];
          default: ;
        endcase
      end
    end
  end

  // sticky flags, a new event wins over a clear in the same cycle
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_of_lock <= 1'b0;
      cal_fail     <= 1'b0;
      bad_write    <= 1'b0;
    end else begin
      if (loss_event)
        loss_of_lock <= 1'b1;
      else if (status_write && reg_wdata[1])
        loss_of_lock <= 1'b0;

      if (cal_fail_event)
        cal_fail <= 1'b1;
      else if (status_write && reg_wdata[3])
        cal_fail <= 1'b0;

      if (reg_wr && !usable)
        bad_write <= 1'b1;
      else if (status_write && reg_wdata[4])
        bad_write <= 1'b0;
    end
  end

  // read mux
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:        reg_rdata = {14'd0, preset, enable};
      ADDR_RATIO:       reg_rdata = {11'd0, ratio_n};
      ADDR_GEAR_ACQ:    reg_rdata = {4'd0, acq_shift, 1'b0, acq_kick};
      ADDR_GEAR_MID:    reg_rdata = {4'd0, mid_shift, 8'd0};
      ADDR_GEAR_TRACK:  reg_rdata = {4'd0, track_shift, 5'd0, track_kick};
      ADDR_PRESET_BAND: reg_rdata = {8'd0, preset_band};
      ADDR_PRESET_FINE: reg_rdata = {7'd0, preset_fine};
      ADDR_PRESET_GEAR: reg_rdata = {14'd0, preset_gear};
      ADDR_STATUS:      reg_rdata = {3'd0, failures, gear, gear_class, 1'b0, bad_write,
                                     cal_fail, settling, loss_of_lock, lock};
      ADDR_BAND:        reg_rdata = {8'd0, band};
      ADDR_FINE:        reg_rdata = {7'd0, fine};
      ADDR_BAND_STEP:   reg_rdata = {7'd0, band_step};
      ADDR_FINE_GAIN:   reg_rdata = fine_gain;
      default:          reg_rdata = 16'd0;
    endcase
  end

endmodule
