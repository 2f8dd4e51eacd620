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

Every device is a kit sg13_lv MOS. Their sizes are given in the following
table.

=================  ==========  =========  ==================================
device             type        W/L, um    reason
=================  ==========  =========  ==================================
input pair         nmos        12/0.25    3.2 mV offset sigma, overdrive at
                                          slow_cold
tail switch        nmos        6/0.13     tail below 0.5 V at the start of
                                          evaluation
latch              nmos, pmos  8/0.2      1.6 um2 each for offset, shortest
                                          length for speed
reset, outputs     pmos        1/0.13     the whole 5 ns low phase to
                                          recharge
reset, pair        pmos        0.5/0.13   as above
clock buffer       inverters   1/0.5,     edge of about 100 ps into the
                               2.5/1.2    tail and reset gates
output inverters   inverters   1/0.5      equal light load on both
                                          regeneration nodes
NOR latch          pmos, nmos  2/0.13,    rise of about 150 ps into the
                               1/0.13     output wire
=================  ==========  =========  ==================================

Wire loads are estimates and are placed as capacitors in the cell: 3 fF on
each StrongARM output, 10 fF on each latch output for the route to the control
logic, and 4 fF on the buffered clock line. They are removed once the cell is
drawn and extracted.

4. Input Pair Operating Point
=============================

The pair was sized from its DC operating point at the start of evaluation at
slow_cold (ss, 1.08 V, -40 C), with both gates at the 0.7 V common mode, the
drains held at VDDA and the tail switch on. The values below come from an
operating-point run of the schematic devices at that corner.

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

5. Testbench
============

The testbench ``benches/comparator.sp`` drives the inputs as in the channel:
a differential source around 0.7 V, 25 ohm a side, an rsil of 50 ohm, the
sampler, and the DAC with every control low. Each output is loaded by an
inverter of standard-cell size on the logic supply. CLK and TRACK come from
PWL sources with 100 ps edges behind a resistor. The sampler and the DAC
have a supply of their own, so that the energy figure is the comparator's.

Every trial is one transient started from zero with uic. The supplies ramp
up in 0.5 ns and TRACK stays low for 40 ns, because the sampler's boost
capacitors charge from empty with a time constant near 6 ns. A comparison
with 100 mV of the opposite sign then presets the SR latch while the sampler
tracks. The input steps to the trial value, the sampler tracks it for 4 ns
and holds it 1 ns before CLK rises for a 5 ns evaluation. The operating point
was given up because the rsil resistors keep it from converging at
slow_cold, and its transient fallback cost about a minute a trial.

The offset is found by ten steps of bisection over +/-40 mV, which resolves
0.08 mV, read from the StrongARM outputs at the end of the evaluation window.
A trial whose outputs are less than half the supply apart, or an offset at
the edge of the search range, makes the testbench print
``offset_mv = unresolved``, which fails the row.

Two decision trials follow, at 3 mV above and 3 mV below that offset, each
with the latch preset to the opposite answer. Their waveforms are written to
``trial_pos.txt`` and ``trial_neg.txt``, and ``gruvic.decision`` times each
from CLK crossing half the supply at the pin to the later of two events: the
StrongARM outputs separating by half the supply, or OUTP crossing half the
supply towards the expected answer. A trial that does not resolve within the
5 ns evaluation, or resolves to the wrong answer, prints
``decision_ns = unresolved``, never a time. The worst of the two is printed.

The energy per comparison is the VDDA charge over one whole clock period,
from just before CLK rises to the same point of the next cycle, times VDDA. It
is the mean of the two decision trials, both of which flip the SR latch, so it
is a little above the mean over random input.

One run of the testbench takes about 100 s of CPU time at slow_cold.

6. Results
==========

The figures below come from the schematic in an earlier form of the
testbench, in which a cap_cmim of 1.6 pF a side stood for the sampler and DAC,
with 30 mismatch samples at each corner. The figures of the present testbench
at every corner are in the project's README.

=====================================  ===========  ===========  ===========
figure                                 typ          slow_cold    fast_hot
=====================================  ===========  ===========  ===========
decision time, worst of 30, ns         0.566        0.936        0.430
offset sigma, mV                       3.56         3.63         3.80
offset range of 30 samples, mV         -6.8 to 8.5  -7.6 to 8.5  -7.2 to 8.6
energy per comparison, pJ              0.31         0.22         0.46
=====================================  ===========  ===========  ===========

The specification's limits are 3 ns for the decision time and 6 mV for the
offset sigma, at every corner. The slow_hot corner has not been run. The
energy at fast_hot is about 0.08 pJ more than the supply scaling explains.
This has not been analysed, and leakage at 125 C is the likely cause.

The energy at typ is 0.31 pJ, above the 0.25 pJ that the power plan allots.
A run of the schematic at typ with the clock buffer and the output logic on
supplies of their own splits it as follows: about 0.21 pJ in the StrongARM
core, 0.05 pJ in the clock buffer and 0.05 pJ in the output inverters and NOR
latch. The core energy goes mostly into recharging the drains of the 12/0.25
pair and the 1.6 um2 latch devices, whose sizes the offset budget fixes, and
it barely moved when the latch was made longer and narrower.
