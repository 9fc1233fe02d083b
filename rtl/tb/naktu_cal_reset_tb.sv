`timescale 1ns / 1ps

// Reset test for naktu_cal: every output known while en is low from time zero
module naktu_cal_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int OUTPUTS = 9;

  logic       clk = 1'b0;
  logic       en;
  logic       bias_ok;
  logic       data;
  logic [2:0] thr;
  logic       run;
  logic       ready;
  logic       search;
  logic [5:0] trim;

  naktu_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Unknown output bits
  // A bit counts once, however often it is seen unknown.
  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;

  task automatic sample();
    logic [OUTPUTS-1:0] outputs;
    outputs = {trim, search, ready, run};
    for (int i = 0; i < OUTPUTS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  int count;

  initial begin
    // en low from time zero, with the other inputs still unknown
    // The nonblocking write lands after every process has reached its event control, so the
    // flops see en fall from x as they would see a power-up.
    en <= 1'b0;
    repeat (2) @(posedge clk);
    repeat (20) begin
      @(negedge clk);
      sample();
    end

    // Inputs known, bias_ok absent
    bias_ok = 1'b0;
    data = 1'b0;
    thr = 3'd4;
    repeat (5) @(negedge clk);
    #1.0;
    en = 1'b1;
    repeat (20) begin
      @(negedge clk);
      sample();
    end

    // A whole calibration and power-down
    bias_ok = 1'b1;
    repeat (30) begin
      @(negedge clk);
      data = ~data;
      sample();
    end
    en = 1'b0;
    bias_ok = 1'b0;
    #0.1;
    sample();
    repeat (5) begin
      @(negedge clk);
      sample();
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("reset test: samples = %0d, unknown_outputs = %0d", samples, count);
    $finish;
  end

  initial begin
    #100us;
    $display("reset test: watchdog expired");
    $fatal(1);
  end

endmodule
