..
   ----------------------------------------------------------------------------
   comparator.rst  Datasheet of the gruvic_comparator cell
   ----------------------------------------------------------------------------

=================
gruvic_comparator
=================

1. Design
=========

The comparator is a StrongARM latch with an NMOS input pair, followed by an
SR latch of two NOR gates. While CLK is low, four PMOS switches hold both
StrongARM outputs (``sap``, ``san``) and both pair drains (``fp``, ``fn``) at
VDDA and the tail switch is off. When CLK rises, the tail switch turns on, the
pair discharges its drains at a rate set by the input difference, and the
cross-coupled latch regenerates. ``san`` falls when INP is above INN, and
``sap`` falls otherwise.

Each StrongARM output drives one small inverter, and these set or reset the
NOR latch, so OUTP goes high when INP was above INN. The NOR latch holds the
answer through the next reset phase, because both inverter outputs are low
while the StrongARM is reset. The logic registers OUTP at the rising clock
edge 5 ns after CLK rises.

CLK passes through two inverters of the cell's own on VDDA before it reaches
the tail and reset gates.

2. Ports
========

The ports are listed below in SPICE order.

========  =========  =====================================================
port      direction  function
========  =========  =====================================================
inp       in         positive input, CDAC top plate TOPP
inn       in         negative input, CDAC top plate TOPN
clk       in         evaluates while high, resets the StrongARM while low
outp      out        high when INP was above INN, held through reset
outn      out        complement of OUTP
vdda      supply     analog supply, 1.08 to 1.32 V
vssa      supply     ground
========  =========  =====================================================

3. Devices
==========

Every device is a kit sg13_lv MOS. The input pair and both latch pairs are
split into four units a device, each its own instance, so that every unit
draws its own mismatch and the layout can interleave them. Their sizes are
given in the following table.

=================  ==========  =============  ==============================
device             type        W/L, um        reason
=================  ==========  =============  ==============================
input pair         nmos        4 x 3/0.25     3.2 mV offset sigma, overdrive
                                              at slow_cold
tail switch        nmos        6/0.13, 2      tail below 0.5 V at the start
                               fingers        of evaluation, drain on the
                                              centre line
latch              nmos, pmos  4 x 2/0.2      1.6 um2 a unit pair for offset,
                                              shortest length for speed
reset, outputs     pmos        1/0.13         the whole 5 ns low phase to
                                              recharge
reset, pair        pmos        0.5/0.13       as above
clock buffer       inverters   1/0.5,         edge of about 100 ps into the
                               2.5/1.2        tail and reset gates
output inverters   inverters   1/0.5          equal light load on both
                                              regeneration nodes
NOR latch          pmos, nmos  2/0.13,        rise of about 150 ps into the
                               1/0.13         output wire
=================  ==========  =============  ==============================

The cell carries no estimated wire load. Its wiring comes from the extracted
layout, and the route from OUTP and OUTN to the control logic belongs to the
level above (10 fF a side in the testbenches).

4. Input Pair Operating Point
=============================

The pair was sized from its DC operating point at the start of evaluation at
slow_cold (ss, 1.08 V, -40 C), with both gates at the 0.7 V common mode, the
drains held at VDDA and the tail switch on. The values below come from an
operating-point run of the schematic devices at that corner, with the pair
as one 12/0.25 device a side.

======================  =============
quantity                value
======================  =============
Vgs - Vt, each device   0.195 V
drain current, each     363 uA
gm, each                3.27 mS
Vgs                     0.599 V
Vt                      0.404 V
tail node               0.101 V
======================  =============

5. Layout
=========

The cell is drawn by ``layout/gruvic_comparator.py`` in five rows of
devices, from the top: the PMOS latch with the reset switches, the NMOS
latch, the input pair, the tail switch with the NMOS of the clock buffer,
output inverters and NOR latch, and the PMOS of those gates. Each pair of
matched devices is a row of eight units in the order A B B A B A A B
between two dummies, with the right half mirrored. Both devices of a pair
thus share one centroid, and the right half of the cell is the mirror image
of the left half with the two sides of the comparator exchanged. The NMOS
latch row has its gates below it, so that its drains meet the PMOS latch's
drains column by column in the channel between them.

Sources and drains leave a row on Metal1, gates leave it on the other side,
and Metal2 tracks between the rows collect them. A differential pair of nets
(``sap``/``san``, ``fp``/``fn``, ``inp``/``inn``, ``outp``/``outn`` and the
one-sided ``setp``/``setn`` and ``nsp``/``nsn``) takes two tracks, with P on
the upper one in the left half and on the lower one in the right half. Metal3
spines at both sides join the channels, and ties between ground shields at
the bottom of the cell join the two halves of each net. Every single net
(clocks, tail, supplies) runs over the whole width, so it couples to both
sides alike. The clock reaches the two-finger tail switch on the centre
line, and the tail node goes down a Metal3 spine on that line. Substrate taps
close every NMOS row and run along the top and bottom edges, and well taps
close both PMOS rows.

The area is 3222 um2 (``gruvic_comparator.area_um2``). The configuration
``signoff/gruvic_comparator.toml`` checks DRC, LVS and the cell's own row, a
decision at 3 mV either side of zero with 1.6 pF of cap_cmim on each input
and the logic's register input on each output. Its planted fault gives the
last unit of the negative input device a gate on INP, which LVS must catch.

.. image:: ../plots/gruvic_comparator_layout.png

A first drawing put the tracks of each net at one height across the whole
width. The clock tracks then sat beside one side of a pair only, and the
extracted cell had a nominal offset of -14.2 mV at typ. The mirrored tracks
above bring it to 0.66 mV.

6. Testbench
============

The testbench ``benches/comparator.sp`` drives the inputs as in the channel:
a differential source around 0.7 V, 25 ohm a side, an rsil of 50 ohm, the
sampler, and the DAC with every control low. Each output is loaded by an
inverter of standard-cell size on the logic supply and 10 fF of route. The
sampler and the DAC have a supply of their own, so that the energy figure is
the comparator's.

Everything happens in one transient started from zero with uic, in fourteen
10 ns cycles after 20 ns of power-up, while the boost capacitors of the
sampler charge. In each cycle the source takes its new level, the sampler
tracks it from 0.2 to 3.9 ns, and CLK is high from 5 to 10 ns. The operating
point is not used, because the rsil resistors keep it from converging at
slow_cold.

The first ten cycles are a successive approximation of the offset over
+/-40 mV in 1024 steps of 0.078 mV. Bit k is tried in cycle 9-k, and a
switch samples the StrongARM's answer onto a capacitor of its own at the end
of that cycle's evaluation window. The bits set the source level of the
following cycles through a behavioural source in the testbench. The register
is analog, because any XSPICE device in the deck forces ngspice's trtol to 1
and costs many more time steps. After the run every search step must show
``sap`` and ``san`` at least half a supply apart 5 ns after its clock edge,
every bit must lie within 0.1 of a rail, and the code must not sit at either
end of the range. Otherwise the testbench prints ``offset_mv = unresolved``,
which fails the row.

The last four cycles are the decision trials. A comparison at -100 mV presets
the SR latch, the input is placed 3 mV above the found offset, a comparison
at +100 mV presets the latch the other way, and the input is placed 3 mV
below the offset. ``gruvic.decision`` reads ``trials.txt`` and times each
trial from CLK crossing half the supply at the pin to the later of two
events: the StrongARM outputs separating by half the supply, or OUTP
crossing half the supply towards the expected answer. A marker source in the
testbench names the cycle of each trial. A trial that does not resolve within
the 5 ns evaluation, or resolves to the wrong answer, prints
``decision_ns = unresolved``, never a time. The worst of the two is printed.

The energy per comparison is the VDDA charge over one whole clock period,
from just before CLK rises to the same point of the next cycle, times VDDA,
averaged over the two trials. Both trials flip the SR latch, so it is a
little above the mean over random input.

The one-transient search was checked against the earlier testbench, which
bisected the offset with ten separate transients, on the schematic with the
pair as one device a side and four mismatch samples at typ and slow_cold.
The two agree within one search step at typ. At slow_cold the new offsets
lie 0.31 to 0.39 mV closer to zero, for both signs. The earlier testbench
preceded every bisection step with a 100 mV comparison of the opposite sign
and tracked for 4 ns after it, which is the likely cause, but this was not
run down.

============  ========  =====================  =====================
corner        sample    offset, mV (old, new)  decision, ns (old, new)
============  ========  =====================  =====================
typ           1         2.852, 2.773           0.543, 0.550
typ           2         -2.461, -2.383         0.557, 0.563
typ           3         7.227, 7.148           0.564, 0.572
typ           4         -0.586, -0.508         0.559, 0.566
slow_cold     1         3.477, 3.086           0.895, 0.964
slow_cold     2         -3.320, -3.008         0.934, 0.981
slow_cold     3         8.164, 7.773           0.923, 0.995
slow_cold     4         -3.945, -3.555         0.938, 0.985
============  ========  =====================  =====================

7. Results
==========

The figures below come from ``signoff sim signoff/gruvic.toml comparator``
on the extracted cell (Magic, capacitance only) with its 30 mismatch samples
at slow_cold, and from the nominal devices at typ. The specification's limits
are 3 ns for the decision time and 6 mV for the offset sigma, at every
corner.

The figures are given in the following table.

==========================  ==================  =====================
figure                      slow_cold, 30       typ, nominal
                            samples             devices
==========================  ==================  =====================
decision time, worst, ns    2.50                1.34
offset sigma, mV            3.59                (offset 0.66 mV)
offset range, mV            -6.9 to 8.1
energy a comparison, pJ     0.46                0.61
==========================  ==================  =====================

The extracted cell is slower and draws more energy than the schematic
(0.55 ns and 0.31 pJ at typ, 0.95 ns and 0.22 pJ at slow_cold), because the
Metal2 tracks and Metal3 spines add about 25 fF to each StrongARM output.
The cell's own row, a decision at 3 mV either side of zero with the nominal
devices, gives 1.34 ns at typ, 2.32 ns at slow_cold and 0.99 ns at fast_hot
on the extracted cell.

A run of the testbench takes about 35 s of CPU time at typ and 31 s at
slow_cold on the extracted cell (15.4 CPU minutes for the 30 samples), and
22 s at typ on the schematic.

The crossed corners of ``signoff/crossed/gruvic_crossed.toml`` have not been
run on this cell.
