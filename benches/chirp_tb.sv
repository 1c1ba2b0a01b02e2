// Chirp logic through the VCO's curve: frequency error and step size of whole ramps

`timescale 1ns / 1ps

module chirp_tb;

  // Bounds. On the model's curve at typical, a table fitted to it leaves a few tenths of
  // a MHz of error and a few percent on each step (doc/chirp.rst), so a sound table
  // passes with margin.
  localparam real ERROR_MHZ = 1.0;
  localparam real STEP_MHZ = 2000.0 / 512;
  localparam real STEP_TOLERANCE = 0.25;

  localparam int LAST_STEP = 512;
  localparam real START_MHZ = -1000.0;  // 121 GHz, from the curve table's 122 GHz
  localparam int CURVE_EVERY = 15;
  localparam int CURVE_ENTRIES = 65535 / CURVE_EVERY + 1;
  localparam int MAX_CYCLES = 400000;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic [7:0] divide;
  logic [15:0] code;
  logic ramp;
  logic done;

  chirp dut (.*);

  always #5 clk = ~clk;

  // Curve table: kHz above 122 GHz at every 15th code
  logic [23:0] curve [0:CURVE_ENTRIES - 1];
  string curve_path;

  // Expected code at every step, from the generator's own interpolation
  logic [15:0] expected_codes [0:LAST_STEP];
  string codes_path;

  function automatic real frequency_mhz(input logic [15:0] value);
    int index;
    int rest;
    real low;
    real high;
    index = value / CURVE_EVERY;
    rest = value % CURVE_EVERY;
    low = $signed(curve[index]) / 1000.0;
    if (rest == 0) return low;
    high = $signed(curve[index + 1]) / 1000.0;
    return low + (high - low) * rest / CURVE_EVERY;
  endfunction

  function automatic real ideal_mhz(input int step);
    return START_MHZ + step * STEP_MHZ;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Reference of the step sequence
  logic expected_ramp = 1'b0;
  logic expected_done = 1'b0;
  int expected_step = 0;
  int held = 0;
  int hold_for = 0;
  int cycles = 0;
  int failures = 0;
  logic step_failed;
  real last_mhz;
  real worst_error = 0.0;
  real least_rise = STEP_MHZ;
  real most_rise = STEP_MHZ;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0d ns, divide %0d: %s", $time, divide, message);
  endtask

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "timed out after %0d cycles", MAX_CYCLES);

    expected_done = 1'b0;
    if (!rst_n) begin
      expected_ramp = 1'b0;
    end else if (start) begin
      expected_ramp = 1'b1;
      expected_step = 0;
      held = 0;
      hold_for = divide;
    end else if (expected_ramp) begin
      // divide counts only where a step begins
      if (held < hold_for) begin
        held++;
      end else if (expected_step == LAST_STEP) begin
        expected_ramp = 1'b0;
        expected_done = 1'b1;
      end else begin
        expected_step++;
        held = 0;
        hold_for = divide;
      end
    end
  end

  // Checks, 1 ns after each rising edge
  always @(posedge clk) begin
    real frequency;
    real error;
    real rise;
    #1;
    if (rst_n) begin
      if (ramp !== expected_ramp)
        fail($sformatf("ramp is %b, %b expected at step %0d", ramp, expected_ramp, expected_step));
      if (done !== expected_done)
        fail($sformatf("done is %b, %b expected", done, expected_done));

      if ($isunknown(code)) begin
        fail($sformatf("code is %b", code));
      end else if (expected_ramp) begin
        if (code !== expected_codes[expected_step] && held == 0)
          fail($sformatf("step %0d, code %0d, %0d expected", expected_step, code, expected_codes[expected_step]));
        frequency = frequency_mhz(code);
        error = frequency - ideal_mhz(expected_step);
        if (magnitude(error) > worst_error) worst_error = magnitude(error);
        if (held == 0) step_failed = 1'b0;
        if (!step_failed && magnitude(error) > ERROR_MHZ) begin
          step_failed = 1'b1;
          fail($sformatf("step %0d, code %0d, error %.3f MHz", expected_step, code, error));
        end

        // rise from the step before, on a step's first clock
        if (held == 0 && expected_step > 0) begin
          rise = frequency - last_mhz;
          if (rise < least_rise) least_rise = rise;
          if (rise > most_rise) most_rise = rise;
          if (!step_failed && magnitude(rise - STEP_MHZ) > STEP_TOLERANCE * STEP_MHZ) begin
            step_failed = 1'b1;
            fail($sformatf("step %0d, code %0d, rise %.3f MHz", expected_step, code, rise));
          end
        end
        last_mhz = frequency;
      end else begin
        if (code !== expected_codes[0])
          fail($sformatf("idle code %0d, %0d expected", code, expected_codes[0]));
        error = frequency_mhz(code) - START_MHZ;
        if (magnitude(error) > ERROR_MHZ)
          fail($sformatf("idle code %0d, %.3f MHz from the start", code, error));
      end
    end
  end

  // Stimulus

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_start;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_step(input int step);
    while (!(expected_ramp && expected_step == step)) @(negedge clk);
  endtask

  task automatic wait_idle;
    while (expected_ramp) @(negedge clk);
    wait_cycles(3);
  endtask

  task automatic whole_ramp(input int setting);
    divide = setting;
    pulse_start();
    wait_idle();
  endtask

  initial begin
    if (!$value$plusargs("curve=%s", curve_path)) curve_path = "tests/cases/chirp_curve.mem";
    for (int index = 0; index < CURVE_ENTRIES; index++) curve[index] = 'x;
    $readmemh(curve_path, curve);
    for (int index = 0; index < CURVE_ENTRIES; index++)
      if ($isunknown(curve[index]))
        $fatal(1, "curve table %s: entry %0d is missing", curve_path, index);
    if (!$value$plusargs("codes=%s", codes_path)) codes_path = "tests/cases/chirp_codes.mem";
    for (int index = 0; index <= LAST_STEP; index++) expected_codes[index] = 'x;
    $readmemh(codes_path, expected_codes);
    for (int index = 0; index <= LAST_STEP; index++)
      if ($isunknown(expected_codes[index]))
        $fatal(1, "code table %s: entry %0d is missing", codes_path, index);

    rst_n = 1'b0;
    start = 1'b0;
    divide = 8'd0;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);

    // whole ramps
    whole_ramp(0);
    whole_ramp(1);
    whole_ramp(6);
    whole_ramp(255);

    // restart mid-ramp and on the last step
    divide = 8'd2;
    pulse_start();
    wait_step(300);
    wait_cycles(1);
    pulse_start();
    wait_step(LAST_STEP);
    pulse_start();
    wait_idle();

    // divide changed inside steps, both ways and to and from its ends
    divide = 8'd6;
    pulse_start();
    wait_step(10);
    wait_cycles(2);
    divide = 8'd1;
    wait_step(40);
    divide = 8'd6;
    wait_step(41);
    wait_cycles(3);
    divide = 8'd255;
    wait_step(43);
    wait_cycles(100);
    divide = 8'd0;
    wait_step(60);
    divide = 8'd255;
    wait_step(61);
    divide = 8'd0;
    wait_idle();

    // start on the clock that ends a ramp, with divide 2 and 0
    divide = 8'd2;
    pulse_start();
    wait_step(LAST_STEP);
    wait_cycles(2);
    pulse_start();
    wait_idle();
    divide = 8'd0;
    pulse_start();
    wait_step(LAST_STEP);
    pulse_start();
    wait_idle();

    // start held for a few clocks, then again at once after done
    divide = 8'd3;
    start = 1'b1;
    wait_cycles(4);
    start = 1'b0;
    while (!expected_done) @(negedge clk);
    pulse_start();
    wait_idle();

    $display("largest error %.3f MHz, steps %.3f to %.3f MHz", worst_error, least_rise, most_rise);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
