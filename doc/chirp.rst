Chirp predistortion logic
=========================

The VCO's frequency is far from linear in vtune, so a linear ramp of DAC codes would give
a bent chirp. The chirp logic (rtl/chirp.sv) instead steps through a linear ramp of
frequencies and turns each one into the DAC code that gives it on the model's curve at
typical. The ramp has 512 steps of 3.906 MHz from 121.0 to 123.0 GHz, so it holds 513
codes. A table of 65 breakpoint codes, one every 8 steps, is placed in
rtl/chirp_table.svh, and the codes between breakpoints are interpolated linearly.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock, 100 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - start
     - input
     - 1
     - a clock with start high begins a ramp at its first step
   * - divide
     - input
     - 8
     - clocks per step minus one, read at the start of every step
   * - code
     - output
     - 16
     - tuning DAC code, 0 for 0 V and 65535 for 1.2 V on vtune
   * - ramp
     - output
     - 1
     - high while a ramp runs
   * - done
     - output
     - 1
     - high for one clock after a ramp's last step

Operation
---------

After reset, code rests at the first breakpoint, and ramp and done are low. On the clock
edge that sees start high, ramp rises and the first step begins. Every step holds its
code for divide + 1 clocks, so a whole ramp takes 513 (divide + 1) clocks, which is
5.13 us with divide 0 and 1.31 ms with divide 255. After step 512 (123.0 GHz) ramp falls,
done is high for one clock and code returns to the first breakpoint. A start during a
ramp restarts it from the first step with no done pulse, so start held high holds the
first step.

Every output comes straight from a flip-flop. The code is kept in eighths of a code,
and each step adds the slope of its segment, which is the difference of the segment's two
breakpoints. Because 8 slopes add up to exactly the next breakpoint, the interpolation
never drifts. The register starts half a code up, so the output code is rounded rather
than cut.

The table
---------

The table and the testbench's curve table are generated together from the model's curve
at typical, a CSV file with the header ``vtune_v,f_ghz`` and 241 rows from 0 to 1.2 V in
5 mV steps:

::

    make chirp-table CURVE=path/to/curve.csv

The generator (weytone/chirp_table.py) takes the curve as straight between its rows. It
fits the 65 breakpoints by weighted least squares in frequency, then moves one breakpoint
at a time by up to three codes while that lowers the largest frequency error, using the
RTL's own interpolation and rounding. It exits non-zero, and writes nothing, when the
curve is missing or garbled, or does not rise over the whole stretch from 121 to
123 GHz. Beyond that stretch the curve may flatten or fall, as the model's falls below
0.05 V and flattens above about 0.85 V at typical, because the chirp never goes there.
The first line of each generated file names the curve and its SHA-256.

The curve table (tests/cases/chirp_curve.mem) holds the frequency at every 15th code,
which ends exactly on code 65535, as a 24-bit signed offset in kHz from 122 GHz. The
testbench interpolates between entries. The entries are rounded to 1 kHz, and the
interpolation adds less than that.

The committed tables come from the model's curve at typical: curve.csv (SHA-256
9420c2649961) of ``signoff sim signoff/weytone.toml model --corner tt`` on the tree of
commit 063a5a4, with the core and buffer extracted, and ``make chirp-table`` on it, the
two steps of ``make chirp-curve``. The clean-clone run of ``.ci/run`` on f7ddc75 gives
the same curve at typical, to the same SHA-256. The model solves its equations every 50
mV of vtune, and the 5 mV rows are a monotone cubic through those points. On that curve
the band lies between 0.335 and 0.724 V, where the model's slope runs from 4.27 to 5.92
GHz/V, and the breakpoints run from code 18291 (0.335 V) to 39526 (0.724 V). The table
has 65 breakpoints and the code 16 bits, because 33 breakpoints and a 14-bit code failed
the testbench on earlier model curves (failures notes). The table leaves 0.120 MHz of
error and steps of 3.796 to 4.016 MHz on that curve (chirp_rtl bench).

The curve moves with every change to the circuit, and with it the table that the logic
needs, so the model bench also judges the committed table on its own curve of the same
run (below).

Verification
------------

``python3 -m benches.chirp_rtl`` compiles both testbenches with Icarus and runs them, in
$SIGNOFF_DIR or else build/chirp_rtl. It is the chirp_rtl bench of signoff/weytone.toml
and prints the figures of the chirp_bench and chirp_reset rows.

benches/chirp_tb.sv runs whole ramps with divide 0, 1, 6 and 255, restarts a ramp at step
300 and on its last step, holds start high for four clocks, and starts again on the clock
after done. It maps every code through the curve table and compares each clock with the
ideal linear chirp. A step fails when its frequency error exceeds 1 MHz or its rise
from the step before is more than 25% off 3.906 MHz, and every clock of ramp, done and
the idle code is checked against the expected sequence. On the model's curve the steepest
part of the band moves 0.108 MHz per code, so rounding alone moves a step by up to 3%. The
testbench stops with an error after 400000 clocks, and the runner fails on any warning
of the simulator, such as a curve table of the wrong length.

The model bench (doc/model.rst) runs the same testbench again wherever its curve holds
the band. It writes a curve table from its own curve.csv into its run folder, as the
generator writes the committed one, keeps the committed breakpoint and code tables, and
prints the count as chirp_failures. The project row chirp_table_on_model of
signoff/weytone.toml asks for none at typical, so a table left behind by a change to the
circuit fails sign-off even though the chirp_bench row, on the committed curve table,
still passes.

benches/chirp_reset_tb.sv asserts rst_n at time zero with nothing else initialised, and
counts unknown output bits twice a clock through reset and 32 clocks after it with start
low, then through 32 clocks of random start, a second reset asserted between clock edges
and 32 more clocks.

.. list-table:: Results on the committed curve table, the model's curve at typical of the run named above (chirp_rtl bench)
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - failures
     - 0
     - 0
   * - unknown_outputs
     - 0
     - 0
   * - largest frequency error
     - 1 MHz
     - 0.120 MHz
   * - step size
     - 2.93 to 4.88 MHz
     - 3.796 to 4.016 MHz

The planted fault (tests/faults/chirp_slope_index.patch) takes each segment's slope from
the breakpoint pair below its own. On the committed curve table it gives 13912 failures
(``python3 -m benches.chirp_rtl`` in a patched copy).
