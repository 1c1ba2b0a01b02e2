// This sequencer turns a linear ramp of 512 frequency steps over 121 to 123 GHz into
// tuning DAC codes, predistorted for the VCO's curve so that its frequency rises linearly.
// A clock with start high begins a ramp, each step lasts divide + 1 clocks, and the code
// is interpolated linearly between 65 table breakpoints, one every 8 steps. At the
// ramp's end done pulses for one clock and the code returns to the first breakpoint.

module chirp (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  divide,
  output logic [15:0] code,
  output logic        ramp,
  output logic        done
);

  `include "chirp_table.svh"

  localparam int LAST_STEP = 512;
  localparam int SEGMENT_STEPS = 8;

  // code in eighths, offset by half a code so that code rounds
  localparam logic [18:0] FIRST = {breakpoint(0), 3'd0} + 19'd4;

  // rise of the code over one step, in eighths
  function automatic logic [15:0] slope(input logic [5:0] segment);
    slope = '0;
    for (int index = 0; index < LAST_STEP / SEGMENT_STEPS; index++)
      if (segment == 6'(index)) slope = breakpoint(index + 1) - breakpoint(index);
  endfunction

  logic [18:0] position;
  logic [9:0]  step;
  logic [7:0]  count;
  logic [9:0]  next_step;

  assign next_step = step + 10'd1;
  assign code = position[18:3];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position <= FIRST;
      step <= '0;
      count <= '0;
      ramp <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        position <= FIRST;
        step <= '0;
        count <= divide;
        ramp <= 1'b1;
      end else if (ramp) begin
        if (count != 8'd0) begin
          count <= count - 8'd1;
        end else if (step == LAST_STEP[9:0]) begin
          position <= FIRST;
          step <= '0;
          ramp <= 1'b0;
          done <= 1'b1;
        end else begin
          position <= position + {3'd0, slope(step[8:3])};
          step <= next_step;
          count <= divide;
        end
      end
    end

endmodule
