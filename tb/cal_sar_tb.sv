// Self-checking bench of the calibration search around a model of the replica and comparator.
`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD = 100.0;
  localparam int MAX_CYCLES = 59;
  localparam int SETTLE_CYCLES = 10;  // reset cycles with the replica's switches open before the first strobe window

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;
  logic [4:0] code;
  logic done, rep_rst, rep_pd, rep_wake, strobe;

  real target;  // needed capacitance, in bank units above the filter's fixed part
  int failures = 0;
  int x_outputs = 0;
  int cases = 0;

  cal_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REPLICA MODEL
  // The replica bank is half a unit smaller than the filter's at the same code. Its ramp
  // has crossed zero at the strobe when its RC is below the target.
  always @(posedge strobe) cmp <= (real'(code) - 0.5) < target;

  function automatic int nearest(real value);
    int rounded;
    rounded = $rtoi(value + 0.5 + 64.0) - 64;
    if (rounded < 0) return 0;
    if (rounded > 31) return 31;
    return rounded;
  endfunction

  task automatic check_unknown(string where);
    if ((^{code, done, rep_rst, rep_pd, rep_wake, strobe}) === 1'bx) begin
      x_outputs++;
      $display("unknown output %s: code=%b done=%b rep_rst=%b rep_pd=%b rep_wake=%b strobe=%b", where, code, done,
               rep_rst, rep_pd, rep_wake, strobe);
    end
  endtask

  task automatic calibrate(real value);
    int cycles, woken, integrating;
    target = value;
    rst_n = 1'b0;
    #(PERIOD * 1.3);
    check_unknown("in reset");
    if (rep_wake !== 1'b1 || rep_rst !== 1'b1 || rep_pd !== 1'b0) begin
      failures++;
      $display("target %0.2f: in reset rep_wake=%b rep_rst=%b rep_pd=%b", value, rep_wake, rep_rst, rep_pd);
    end
    @(negedge clk) rst_n = 1'b1;
    cycles = 0;
    woken = -1;
    integrating = -1;
    while (!done && cycles < 100) begin
      @(posedge clk);
      cycles++;
      check_unknown("during search");
      #1;
      if (woken < 0 && !rep_wake) woken = cycles;
      if (integrating < 0 && !rep_rst) integrating = cycles;
      if (rep_wake && !rep_rst) begin
        failures++;
        $display("target %0.2f: the replica integrates with its switches closed", value);
      end
    end
    if (woken < 0 || integrating - woken < SETTLE_CYCLES) begin
      failures++;
      $display("target %0.2f: switches opened at cycle %0d, integration began at %0d", value, woken, integrating);
    end
    cases++;
    if (!done || cycles > MAX_CYCLES) begin
      failures++;
      $display("target %0.2f: done after %0d cycles", value, cycles);
    end
    if (code !== 5'(nearest(value))) begin
      failures++;
      $display("target %0.2f: code %0d, nearest %0d", value, code, nearest(value));
    end
    repeat (3) @(posedge clk);
    if (strobe !== 1'b0 || rep_pd !== 1'b1 || rep_wake !== 1'b0 || done !== 1'b1) begin
      failures++;
      $display("target %0.2f: after done strobe=%b rep_pd=%b rep_wake=%b done=%b", value, strobe, rep_pd, rep_wake,
               done);
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 check_unknown("at reset before any clock");
    for (int boundary = -1; boundary <= 31; boundary++) begin
      calibrate(boundary + 0.4);
      calibrate(boundary + 0.6);
    end
    calibrate(-5.0);
    calibrate(40.0);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
