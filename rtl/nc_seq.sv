`timescale 1ns / 1ps

// Start-up sequencer. Enable turns on the current reference and, after
// WARMUP cycles, loads the band, fine code and gear, then releases the ring
// and the MMD together on one reference edge, one edge before the filter
// starts. Every reacquisition stops the ring and holds the MMD for one cycle
// and releases them the same way, so acquisition always starts from the fixed
// start-up phase. cal_fail stops the loop with its codes held until enable
// falls, and enable low stops the ring and holds the MMD.
module nc_seq #(
    parameter int WARMUP = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       preset,
    input  logic [7:0] preset_band,
    input  logic [8:0] preset_fine,
    input  logic [1:0] preset_gear,
    input  logic       ratio_step,
    input  logic       reacquire,
    input  logic       restart,
    input  logic       cal_fail_event,

    output logic       iref_en,
    output logic       ring_run,
    output logic       realign,
    output logic       run,
    output logic [7:0] band,
    output logic       load,
    output logic [8:0] load_fine,
    output logic [1:0] load_class,
    output logic       step,
    output logic       not_built_event
);

  localparam logic [1:0] CLASS_ACQ = 2'd0;

  typedef enum logic [2:0] {
    OFF,
    WARM,
    LOAD,
    RELEASE,
    RUN,
    STOP,
    FAIL
  } state_t;

  state_t state;

  localparam int CW = $clog2(WARMUP);
  logic [CW-1:0] warm_count;

  // Band search stub: the codes stay at the preset values and acquisition
  // starts at once. When built, the search must run each trial from a stopped
  // ring and a held MMD released on one reference edge, reading the sign of
  // each trial from the fb cycle count, with windows W = 1, 2, 4, 4, 8, 8,
  // 16, 16 on bits 7 down to 0 and two trials at the result +1 and -1.
  assign load_fine  = preset_fine;
  assign load_class = preset ? preset_gear : CLASS_ACQ;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= OFF;
      warm_count      <= '0;
      iref_en         <= 1'b0;
      ring_run        <= 1'b0;
      realign         <= 1'b1;
      run             <= 1'b0;
      band            <= 8'd0;
      load            <= 1'b0;
      step            <= 1'b0;
      not_built_event <= 1'b0;
    end else begin
      load            <= 1'b0;
      step            <= 1'b0;
      not_built_event <= 1'b0;

      if (!enable) begin
        state    <= OFF;
        iref_en  <= 1'b0;
        ring_run <= 1'b0;
        realign  <= 1'b1;
        run      <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            iref_en    <= 1'b1;
            warm_count <= '0;
            state      <= WARM;
          end

          WARM: begin
            warm_count <= warm_count + CW'(1);
            if (warm_count == CW'(WARMUP - 1)) begin
              band            <= preset_band;
              load            <= 1'b1;
              not_built_event <= !preset;
              state           <= LOAD;
            end
          end

          LOAD, STOP: begin
            ring_run <= 1'b1;
            realign  <= 1'b0;
            state    <= RELEASE;
          end

          RELEASE: begin
            run   <= 1'b1;
            state <= RUN;
          end

          RUN: begin
            if (cal_fail_event) begin
              run   <= 1'b0;
              state <= FAIL;
            end else if (reacquire || restart) begin
              ring_run <= 1'b0;
              realign  <= 1'b1;
              run      <= 1'b0;
              state    <= STOP;
            end else if (ratio_step) begin
              // Ratio-step prediction stub: the new ratio goes to the MMD as
              // written and the band stays. When built, band and fine must be
              // predicted together from the present codes and applied on the
              // reference edge where the MMD loads the new modulus.
              step            <= 1'b1;
              not_built_event <= 1'b1;
            end
          end

          FAIL: ;

          default: state <= OFF;
        endcase
      end
    end
  end

endmodule
