`timescale 1ns / 1ps

// Reset test of nc_ctrl: every output bit is sampled for x and z, at every
// read address, from reset through enable low, enable high and enable low again.
module nc_reset_tb;

  localparam real HALF_PERIOD = 2.0;
  localparam int  OUTPUT_BITS = 68;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_wr = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        early = 1'b0;
  logic        fb = 1'b0;

  logic [15:0] reg_rdata;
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

  nc_ctrl dut (
      .ref_clk     (ref_clk),
      .rst_n       (rst_n),
      .reg_wr      (reg_wr),
      .reg_addr    (reg_addr),
      .reg_wdata   (reg_wdata),
      .reg_rdata   (reg_rdata),
      .early       (early),
      .fb          (fb),
      .band        (band),
      .fine_t      (fine_t),
      .fine_b      (fine_b),
      .prop        (prop),
      .ratio       (ratio),
      .realign     (realign),
      .ring_run    (ring_run),
      .iref_en     (iref_en),
      .lock        (lock),
      .loss_of_lock(loss_of_lock)
  );

  // outputs in one vector, reg_rdata at the bottom
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int                     samples = 0;

  assign outputs = {loss_of_lock, lock, iref_en, ring_run, realign, ratio, prop, fine_b, fine_t, band,
                    reg_rdata};

  function automatic string bit_name(input int index);
    if (index < 16) return $sformatf("reg_rdata[%0d]", index);
    if (index < 24) return $sformatf("band[%0d]", index - 16);
    if (index < 39) return $sformatf("fine_t[%0d]", index - 24);
    if (index < 44) return $sformatf("fine_b[%0d]", index - 39);
    if (index < 59) return $sformatf("prop[%0d]", index - 44);
    if (index < 63) return $sformatf("ratio[%0d]", index - 59);
    case (index)
      63: return "realign";
      64: return "ring_run";
      65: return "iref_en";
      66: return "lock";
      default: return "loss_of_lock";
    endcase
  endfunction

  // Every read address in turn, 10 ps apart, since reg_rdata is a plain mux.
  // A bit is reported the first time it is seen unknown.
  task automatic check(input string stage);
    logic [3:0] held_addr;
    held_addr = reg_addr;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.01;
      samples++;
      for (int index = 0; index < OUTPUT_BITS; index++) begin
        if ($isunknown(outputs[index]) && !ever_unknown[index]) begin
          ever_unknown[index] = 1'b1;
          $display("reset: unknown %s = %b at %s, address %0d, %.3f ns", bit_name(index), outputs[index], stage,
                   address, $realtime);
        end
      end
    end
    reg_addr = held_addr;
  endtask

  task automatic cycles(input int count, input string stage);
    repeat (count) begin
      @(posedge ref_clk);
      #0.5;
      check(stage);
    end
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_wr    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_wr    = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 16'd0;
  endtask

  // reference clock, started only after the first reset check
  logic clock_on = 1'b0;

  always #(HALF_PERIOD) if (clock_on) ref_clk = !ref_clk;

  // fb runs at the reference rate, 1.2 ns late, whenever the ring is released
  always @(posedge ref_clk) begin
    if (ring_run === 1'b1 && realign === 1'b0) begin
      #1.2 fb = 1'b1;
      #1.8 fb = 1'b0;
    end
  end

  // decisions from a fixed-seed generator, changed on the falling edge
  int unsigned seed = 32'd7;

  always @(negedge ref_clk) early = $urandom(seed) & 1;

  initial begin
    #1;
    rst_n = 1'b0;
    #0.5;
    check("reset asserted before any clock");

    clock_on = 1'b1;
    cycles(3, "reset held with the clock running");

    @(negedge ref_clk);
    rst_n = 1'b1;
    #0.5;
    check("reset released before the first clock");
    cycles(20, "enable low after reset");

    write(4'h0, 16'h0001);
    cycles(600, "enable high from reset codes");

    write(4'h0, 16'h0000);
    cycles(20, "enable low after running");

    write(4'h5, 16'd100);
    write(4'h6, 16'd300);
    write(4'h7, 16'd2);
    write(4'h0, 16'h0003);
    cycles(300, "enable high from preset codes");

    write(4'h0, 16'h0000);
    cycles(20, "enable low after the preset run");

    $display("reset: %0d samples of %0d output bits, %0d unknown", samples, OUTPUT_BITS, $countones(ever_unknown));
    $finish;
  end

endmodule
