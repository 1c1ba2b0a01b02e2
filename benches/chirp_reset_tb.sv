// Chirp logic from reset: unknown output bits with start low and toggling

`timescale 1ns / 1ps

module chirp_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int AFTER_CYCLES = 32;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic [7:0] divide;
  logic [15:0] code;
  logic ramp;
  logic done;

  chirp dut (.*);

  always #5 clk = ~clk;

  int unknown = 0;
  int samples = 0;

  task automatic sample;
    int bits;
    bits = $countbits({code, ramp, done}, 1'bx, 1'bz);
    if (bits > 0)
      $display("at %0d ns: code %b, ramp %b, done %b", $time, code, ramp, done);
    unknown += bits;
    samples++;
  endtask

  // two samples a clock, one after each edge
  task automatic run(input int count, input logic toggle);
    repeat (count) begin
      @(posedge clk);
      #1 sample();
      @(negedge clk);
      #1 sample();
      if (toggle) start = $urandom_range(1);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #1 sample();

    // start low
    start = 1'b0;
    divide = 8'd1;
    run(RESET_CYCLES, 1'b0);
    rst_n = 1'b1;
    run(AFTER_CYCLES, 1'b0);

    // start toggling, and reset again between edges
    run(AFTER_CYCLES, 1'b1);
    #2 rst_n = 1'b0;
    #1 sample();
    run(RESET_CYCLES, 1'b1);
    rst_n = 1'b1;
    run(AFTER_CYCLES, 1'b1);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
