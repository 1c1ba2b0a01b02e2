Chirp logic layout
==================

The chirp sequencer (rtl/chirp.sv) is laid out by the kit's stock
OpenROAD-flow-scripts on the ihp-sg13g2 platform. Its settings are in
flow/chirp/config.mk and its constraints in flow/chirp/constraint.sdc.
benches/chirp_flow.py runs each step of the flow from synthesis to the finished
GDS, times the routed database at the slow and the fast corner and runs the
detailed router's DRC on it::

    make chirp-flow
    make chirp-picture

The flow works in build/chirp_flow, or in $SIGNOFF_DIR when signoff runs the
script as the chirp_flow bench of signoff/weytone.toml. Every run starts from the
RTL, so nothing is left over from an earlier one. FLOW_CORES sets the number of
threads (2 by default, because CI runs the flow beside ngspice jobs).

.. image:: chirp_layout.png

The picture is drawn from 6_final.gds by layout/picture.py and should not be
edited by hand.

Results
-------

On the current RTL (65 breakpoints, 16-bit code) and table (doc/chirp.rst) with
OR_SEED 7, from the chirp_flow bench (the script of ``make chirp-flow``, on 2
threads) in the clean-clone run of ``.ci/run`` on commit f7ddc75:

================================  ==========
Figure                            Value
================================  ==========
setup_slack_slow_ns               4.774
hold_slack_slow_ns                0.261
setup_slack_fast_ns               5.967
hold_slack_fast_ns                0.114
route_violations                  0
cells after synthesis             439
cells placed, fill excluded       468
run time, beside the CI benches   155 s
================================  ==========

The worst setup path at both corners starts at the start input, whose 3 ns
budget takes most of the period. The worst hold path is the done register to its
output port at the fast corner. Each of the four rows needs a slack of at least
0 ns and the routing row no violation at all.

Timing
------

The clock on clk has a period of 10 ns. Inputs arrive and outputs are taken
within the budgets below, which count from the registers' mean clock arrival
(signoff's at_mean_arrival) and not from the clock port. Before the tree is
built they count from the ideal clock. For this reason the flow skips its own
timing repair after clock tree synthesis, and flow/chirp/post_cts.tcl reads the
SDC again with the tree in place before it repairs.

===========================  =========  ========
Constraint                   Max        Min
===========================  =========  ========
input delay (all but clk)    3.0 ns     0.1 ns
output delay                 3.0 ns     0.0 ns
clock uncertainty            0.2 ns     0.05 ns
===========================  =========  ========

Inputs are driven by sg13g2_buf_4 and every output carries 10 fF. The SDC sets
5% derates (late 1.05, early 0.95) on cells and nets, so the flow repairs
against the same derates that the final timing uses.

The final timing (flow/chirp/timing.tcl) runs in its own openroad session for
each corner, with only that corner's Liberty loaded, on 6_final.odb with the
parasitics that OpenRCX extracted into 6_final.spef. It reads the committed SDC,
not the flow's rewritten copy. The figures are the lowest slacks of
report_checks, which include the recovery and removal checks of the
asynchronous reset. A report without a timed path fails the script.

Flow settings
-------------

The die is 141.12 um square with a core of 100.8 um, 20.16 um inside it, which
is the smallest that leaves room for the platform's power ring. Both numbers are
multiples of the 0.48 um site width and the 0.42 um track pitch. Besides the
floorplan, these settings depart from the platform's defaults:

=============================  ==============================================
Setting                        Reason
=============================  ==============================================
SYNTH_HDL_FRONTEND = slang     the RTL is SystemVerilog
CORNERS = slow fast            the flow repairs both corners, not only typical
HOLD_SLACK_MARGIN = 0.1        hold repair stops 100 ps above zero
CTS_CLUSTER_SIZE = 8           the Liberty fanout limit of 8 binds clock nets
CTS_BUF_DISTANCE = 100         the tree's root buffers, for the same limit
MAKE_TRACKS                    tracks at 0.48 um in x and 0.42 um in y on
                               Metal1 to Metal5, on the cells' grid
FASTROUTE_TCL                  layer adjustment 0.3
FILL_CELLS                     fill cells only, since decap cells break M1.b
DETAILED_ROUTE_END_ITERATION   20, a bound on the router
OR_SEED = 7                    the router's seed, so that runs repeat
=============================  ==============================================

The DRC that gives route_violations runs on 6_final.odb after fill, so it also
covers the fill cells placed after routing.
