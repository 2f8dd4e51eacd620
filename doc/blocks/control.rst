..
   ----------------------------------------------------------------------------
   control.rst  Stock flow of the gruvic_control logic
   ----------------------------------------------------------------------------

=================================
gruvic_control, conversion logic
=================================

1. Design
=========

The control logic (``gruvic_control`` with one ``gruvic_sar`` a channel) is
placed and routed on sg13g2_stdcell by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2), used where it is installed in
``$FLOW_HOME``. The project holds only the design's own files in ``flow/``:
the flow settings (``config.mk``), the constraints (``constraint.sdc``), the
routing tracks and global routing layers, the timing script and ``run``.
``make flow`` and the flow bench of ``signoff/gruvic.toml`` call
``flow/run``, which keeps all its work in ``build/flow``.

``flow/run`` runs the flow from RTL to the routed and filled block. It then
opens the routed database once for each corner, in an OpenSTA session of its
own with that corner's Liberty, the committed constraints and the flow's
OpenRCX parasitics, and prints the two figures below. The run fails and
prints no figure when the flow or a timing session stops, a timing log holds
an error, or a figure can't be read (``gruvic.flow`` reads them).

==================  ===========================================================
Figure              Definition
==================  ===========================================================
worst_slack_ns      worst setup, hold, recovery, removal, clock gating and
                    path-delay slack of the routed block over the slow and
                    fast corners, each timed with a 5% derate
route_violations    violations left by the detailed router after its last
                    iteration
==================  ===========================================================

2. Flow Settings
================

The settings that differ from the platform's defaults are listed below. The
power grid, the site rows and the cell list are the platform's.

=====================  ========================  ==============================
Setting                Value                     Reason
=====================  ========================  ==============================
CORNERS                slow (1.08 V, 125 C),     the flow repairs only the
                       fast (1.32 V, -40 C)      corners it is given
SETUP_SLACK_MARGIN,    0.1 ns                    repair leaves margin to the
HOLD_SLACK_MARGIN                                routed timing
SYNTH_HDL_FRONTEND     slang                     SystemVerilog source
ABC_AREA               1                         10 ns leaves ample slack
CORE_UTILIZATION,      50%, 0.65                 a smaller block than the
PLACE_DENSITY                                    40% of the first runs, which
                                                 also routed clean
PLACE_PINS_ARGS        top and bottom edges      the ring's via stacks at each
                                                 row end crowd the left and
                                                 right edges
MAKE_TRACKS            0.48 um in x, 0.42 um     the platform's tracks miss
                       in y, Metal1 to Metal5    the cells' pin grid
FASTROUTE_TCL          adjustment 0.3,           holds 30% of each layer back
                       Metal2 to Metal5          for the detailed router,
                                                 against the platform's 5%
                                                 (not compared here)
CTS_CLUSTER_SIZE,      8, 100 um                 the Liberty fanout limit of 8
CTS_BUF_DISTANCE                                 binds the tree as well
FILL_CELLS             sg13g2_fill_1, _2         no decap cells in the fill
NUM_CORES              2                         as in CI
=====================  ========================  ==============================

In a run at 40% with pins on every edge, the route from the clk
pin on the right edge met a ring via stack at a row end, and the router
needed three more iterations of 72 to 107 CPU seconds each to clear it.

3. Constraints
==============

The clock is 100 MHz. The ports are constrained as given in the following
table. Delays are in ns against clk at the block's pins, loads are in fF.

==========================  =================================  ================
Ports                       Constraint                         Load, driver
==========================  =================================  ================
clk                         10 ns, uncertainty 0.2 (setup)     sg13g2_buf_4
                            and 0.05 (hold)
cclk_a, cclk_b              generated clock on the port,       15
                            inverted, combinational from clk
dec_a, dec_b                max 3.0, min 0.3 after the rise    0.15 ns edge
                            of the channel's cclk at its port
track, chop, chopen,        output max 8.5, min 0              20
phigh, nhigh, dither
code, code_valid,           output max 4.0, min 0              10
code_channel, code_chop,
code_dither
rst_n, mode                 2.0 bound, no hold check           sg13g2_buf_4
==========================  =================================  ================

Every cell and net delay is derated by 0.95 (early) and 1.05 (late), and the
fanout is limited to 8.

The DAC and sampler controls must reach the channel within 1.5 ns of the
clock edge, so the DAC has at least 3.5 ns to settle before its comparator
clock rises. The codes leave 4 ns for the core's wiring and its register.
The decision input is timed from the comparator clock at the port, so the
comparator clock's own latency is counted. Its 3 ns is the specification's
decision time, and the comparator's output latch holds the decision through
its reset phase, so the hold side is set by the next decision. rst_n and
mode go to two-register synchronisers and get only a bound on their wiring.

The comparator clocks are ``window & ~clk`` in ``gruvic_sar``, one gate a
channel, and leave the block as clocks. They are generated clocks on their
ports and carry no output delay, so the gate's output is not timed as data.
OpenSTA infers a clock gating check only where the gated clock reaches a
register clock pin, which this one does not inside the block. The SDC
therefore finds each gate from its port and sets setup and hold data checks
of 0.1 ns between the gate's clock pin and its enable pin. With the
multicycle settings in the SDC, the enable must settle before the clock pin
opens the gate (clk falling) and hold until it closes it (clk rising).

4. Timing Method
================

Each corner is timed in its own session with one Liberty corner loaded, so
that the comparator clocks' latency is not mixed between corners. The clocks
are propagated. The parasitics are the flow's OpenRCX extraction with the
platform's rules, which have one nominal set, so the RC spread is covered
only by the 5% net derate. The flow's own last report, with both corners in
one session, agreed with these figures within 3 ps.

5. Results
==========

The figures below come from the routed and extracted block in
``signoff sim signoff/gruvic.toml flow`` at commit 7da7b6e. Two other runs of
the same settings gave identical databases at every step. The slacks of the
checks are listed in ns by corner.

===========================================  ==========  ==========
Check                                        slow        fast
===========================================  ==========  ==========
setup, worst (track_b output)                0.16        0.81
hold, worst (chop_lfsr register)             0.33        0.11
comparator decision to its register, setup   0.57        1.29
comparator decision to its register, hold    5.54        5.37
clock gate enable, setup                     3.39        4.14
clock gate enable, hold                      0.93        0.32
reset recovery                               7.71        8.92
reset removal                                0.51        0.18
rst_n and mode bound                         1.64        1.85
===========================================  ==========  ==========

The flow bench printed ``worst_slack_ns = 0.1105`` (hold at the fast corner)
and ``route_violations = 0``, which meet the rows logic_slack (at least 0 ns)
and logic_route (at most 0). After the dither outputs grew to four bits a
channel, the clean CI run of 7181b96 gave 0.1084 ns and 0 violations; the
table above and the cell counts below were not taken again. The detailed router left 212, 73, 41 and 0
violations after its four iterations. The clock tree reaches the registers
0.59 to 0.67 ns after clk at the slow corner and 0.25 to 0.29 ns at the fast
one. No slew, capacitance or fanout limit is broken at either corner.

6. Cells and Area
=================

The routed block holds the cells listed below, without its 2616 fillers.

=================================  ======  ==========
Class                              Cells   Area, um2
=================================  ======  ==========
registers (sg13g2_dfrbpq)          149     7357
multi-input gates                  373     3438
inverters                          107     615
clock buffers and inverters        58      1310
buffers added by repair            117     1433
total                              804     14154
=================================  ======  ==========

The block is 189.1 x 189.1 um (35,759 um2) with a core of 153.6 x 151.2 um,
which the cells fill to 61%. It holds 18.6 mm of signal wire and 4592 vias.

7. Run Time
===========

In the run of section 5 the flow and both timing sessions took 3.8 CPU
minutes (3 min 34 s user and 16 s system time, taken by ``times`` in
``flow/run``), and the whole bench 2 min 53 s of wall time with two threads. Detailed routing
took 86 s of wall time and global routing 25 s, and every other step took
8 s or less.

8. Layout
=========

The routed block is shown below, drawn from the flow's GDS by ``make
flow-picture`` (Metal1 to TopMetal2).

.. image:: ../plots/gruvic_control_routed.png

9. Limits
=========

Only the router's own count stands for design rules. The kit's KLayout DRC
and an LVS of the GDS were not run, and the platform's ``make lvs`` fails as
installed. The cclk arrival and the decision time are constraints on the
block alone, and the converter benches time the channels with the logic in
d_cosim, not with the routed netlist.
