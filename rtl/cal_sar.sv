// Successive-approximation search of the filter's capacitor code from the replica comparator.
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // replica ramp crossed zero before the strobe
    output logic [4:0] code,
    output logic       done,
    output logic       rep_rst,   // replica integrator held in reset
    output logic       rep_pd,    // replica OTA powered down
    output logic       rep_wake,  // replica's slow nodes shorted to their drivers
    output logic       strobe     // comparator clock
);

  localparam logic [2:0] RESET_END = 3'd1;
  localparam logic [2:0] COMPARE = 3'd6;
  localparam logic [2:0] DECIDE = 3'd7;
  localparam logic [4:0] MID_CODE = 5'd16;

  // The replica comes out of power-down with its CMFB slow path and output gates far from
  // their levels. It is held in reset for WARM_END cycles after the synchronizer, with its
  // fast-settle switches closed until the count reaches WAKE_END, so that a re-calibration
  // after a short low on rst_n starts from a settled replica.
  localparam logic [4:0] WAKE_END = 5'd9;
  localparam logic [4:0] WARM_END = 5'd17;

  logic [1:0] sync;
  logic       run;
  logic [4:0] warm, warm_next;
  logic       warmed;
  logic [2:0] phase, phase_next;
  logic [2:0] bit_index, bit_next;
  logic [4:0] kept, kept_next;
  logic       done_next;

  // RESET RELEASE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];
  assign warmed = warm == WARM_END;

  // NEXT STATE
  always_comb begin
    warm_next = warm;
    phase_next = phase;
    bit_next = bit_index;
    kept_next = kept;
    done_next = done;
    if (run && !warmed) warm_next = warm + 5'd1;
    else if (run && !done) begin
      phase_next = phase + 3'd1;
      if (phase == DECIDE) begin
        kept_next[bit_index] = cmp;
        if (bit_index == 3'd0) done_next = 1'b1;
        else bit_next = bit_index - 3'd1;
      end
    end
  end

  // STATE AND OUTPUTS
  // Outputs are registered from the next state, so they all move on one clock edge
  // and the integration window is exactly four periods.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warm <= 5'd0;
      phase <= 3'd0;
      bit_index <= 3'd4;
      kept <= 5'd0;
      done <= 1'b0;
      code <= MID_CODE;
      rep_rst <= 1'b1;
      rep_pd <= 1'b0;
      rep_wake <= 1'b1;
      strobe <= 1'b0;
    end else begin
      warm <= warm_next;
      phase <= phase_next;
      bit_index <= bit_next;
      kept <= kept_next;
      done <= done_next;
      code <= done_next ? kept_next : kept_next | (5'd1 << bit_next);
      rep_rst <= warm_next != WARM_END || done_next || phase_next <= RESET_END || phase_next == DECIDE;
      rep_pd <= done_next;
      rep_wake <= warm_next < WAKE_END;
      strobe <= run && !done_next && phase_next == COMPARE;
    end
  end

endmodule
