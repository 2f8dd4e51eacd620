..
   reference.rst  Reference input of the Gruvic converter

=========================
VREF, the reference input
=========================

1. Design
=========

Both channels' DACs switch their bottom plates between VREF and VSSA, and
VREF carries nothing but the charge of those steps. The PMOS sources and
n-wells of the bottom-plate drivers sit on VREF while their gates swing to
VDDA, so between steps VREF draws only leakage. The IP holds no reference
buffer and no decoupling of its own on VREF. The reference comes from an
external 0.8 V source through the network below, with C_dec placed at the
VREF pin.

.. code-block:: text

   0.8 V source    R_s        L_s          VREF pin
        o-------/\/\/\----mmmmmm----+-----------------> DAC A, DAC B
                                    |
                                  R_dec
                                    |
                                  C_dec
                                    |
                                   VSSA

R_s holds the source's output resistance and the board. L_s holds the board,
the package and the bond wire. R_dec is the series resistance of C_dec.

A charge count on ideal capacitors (C_P/C_T of 3.5%) over all 256 codes finds
that the mid-scale codes, with the MSB kept and every lower weight reversed,
draw the most charge from VREF: 1.18 pC a conversion, of which 0.17 pC at the
MSB step, 0.20 pC at the weight-5 step after it and 0.64 pC at the reset.
Every code draws the same 0.64 pC at the reset. The average VREF current in
interleaved mode is about 12.5 uA, from the DAC bench's 1.0 pJ a conversion
at typ.

Each channel's DAC steps and reset fall in the other channel's tracking
window, so the droop they cause reaches the other channel in two ways:

* At the sampling instant. During tracking the a halves sit at VREF on both
  sides, so a VREF error shifts both top plates alike. It enters the held
  value as common mode, and the differential held error stays small.
* During the channel's own conversion. Each step draws its own charge, and
  what is left of the other channel's ringing adds to it. A VREF error then
  moves the differential top-plate voltage in proportion to the difference
  between the capacitance on VREF of the two sides, which is largest after
  the MSB step.

2. Requirement
==============

The reference input that the IP needs is given in the table below. The
figures that show it are in section 3.

=======================================  =======  =======  =======  ======
Parameter                                Min      Typ      Max      Unit
=======================================  =======  =======  =======  ======
VREF source voltage                               0.8               V
C_dec, VREF pin to VSSA                  1                          nF
R_dec, series resistance of C_dec        0.01              0.5      ohm
R_s, source and board resistance         0.5               5        ohm
L_s, board, package and bond wire                          10       nH
=======================================  =======  =======  =======  ======

With R_s below 0.5 ohm and a low-ESR C_dec, the ringing of L_s and C_dec can
build up over successive conversions until channel A's error at its decision
instants exceeds the bound of 0.1 LSB.

With this network, channel A's differential error against an ideal VREF is at
most 0.010 LSB at its decision instants and below 0.0001 LSB at its sampling
instant. That holds over the whole sweep at typ and slow_cold, and at
slow_hot and fast_hot with 5 ohm and 10 nH. Both errors are held to 0.1 LSB,
the bound of the project's DAC settling row. No on-chip decoupling is needed.

The maxima of R_s and L_s are the largest values swept, not the point where
the errors reach 0.1 LSB. Larger values pass the bench too (section 3.2), but
the bench starts from rest. It does not contain the average drop across R_s
or the ringing left over from earlier conversions, and both grow with R_s and
with L_s / R_s. Within the stated network the average drop is at most 63 uV
at 12.5 uA, a gain error of 0.008% shared by both channels, and the slowest
ringing, 2 L_s / (R_s + R_dec) = 39 ns at 0.5 ohm, 0.01 ohm and 10 nH, has
fallen to 8% by the next conversion 100 ns later.

The 1 nF minimum is the effective capacitance over temperature and bias. A
smaller C_dec gives a larger droop, and with the larger L_s it moves the
resonance of L_s and C_dec towards the 100 MHz step rate. At 220 pF with
10 nH (107 MHz) and 0.5 ohm the step error reaches 0.110 LSB at slow_cold.
The range of R_dec was run at slow_cold only (section 3.2).

3. Results
==========

Every figure in this section comes from benches/reference.sp with the DAC
schematic and the drawn sampler and comparator extracted (Magic, capacitance
only). The chopper is not part of the bench. C_dec is 1 nF and R_dec is
0.05 ohm unless a line states otherwise.

3.1 Sweep
---------

The sweep of R_s and L_s is given below. It was made at 7e796e8, with the
four dither bits of the centred dither raised together, by
``make reference JOBS=2``, which runs ``signoff sim
signoff/reference/gruvic_reference.toml reference`` at typ and slow_cold and
writes the same figures to build/reference/sweep.md. The held error is in
units of 10^-6 LSB.

======  ======  ===========  ===========  ==========  ==========  ========  =========
R_s     L_s     Held error   Held error   Step error  Step error  Droop     Droop
ohm     nH      typ          slow_cold    typ, LSB    slow_cold   typ, mV   slow_cold
======  ======  ===========  ===========  ==========  ==========  ========  =========
0.5     1       7.5          12.3         0.0036      0.0042      0.39      0.31
2       1       0.1          1.4          0.0013      0.0024      0.45      0.38
5       1       5.1          12.5         0.0064      0.0078      0.53      0.49
0.5     3       37.1         66.0         0.0038      0.0013      0.50      0.45
2       3       5.1          5.5          0.0012      0.0030      0.52      0.46
5       3       5.3          13.3         0.0065      0.0081      0.56      0.52
0.5     10      9.9          24.2         0.0032      0.0044      0.56      0.77
2       10      9.1          25.8         0.0045      0.0064      0.60      0.57
5       10      8.5          20.5         0.0082      0.0099      0.61      0.59
======  ======  ===========  ===========  ==========  ==========  ========  =========

At 3 nH the resonance with 1 nF lies at 92 MHz, next to the step rate, and
the errors stay below 0.01 LSB. The worst step error of the sweep is
0.0100 LSB at slow_cold, 5 ohm and 10 nH. The run took 14.3 CPU minutes (user
time of the make target, two runs side by side).

3.2 Further runs
----------------

The runs below were made once at c996f8d with ``signoff sim
signoff/reference/gruvic_reference.toml reference`` and the ``--corner`` and
``--at`` options of each line, with the DAC as it was before the coarse
dither (its dummy unit then half at VREF and two dither bits). The same sweep
at both revisions differs by at most 0.0002 LSB in step error, and these
runs were not repeated. The last two lines come from a copy of the
deck with a 3 nH bond wire between C_dec and both DACs, no other decoupling,
and the droop read on the DAC side of the bond wire. No other corner, value
or network was run.

=========  ========  ========  ======  ======  ===========  ==========  ========
Corner     C_dec     R_dec     R_s     L_s     Held error   Step error  Droop
                     ohm       ohm     nH      10^-6 LSB    LSB         mV
=========  ========  ========  ======  ======  ===========  ==========  ========
slow_hot   1 nF      0.05      5       10      18.9         0.0097      0.61
fast_hot   1 nF      0.05      5       10      4.3          0.0071      0.57
slow_cold  220 pF    0.05      0.5     10      252          0.110       2.84
slow_cold  220 pF    0.05      5       10      82           0.0048      1.85
slow_cold  100 pF    0.05      0.5     10      802          0.071       5.71
slow_cold  100 pF    0.05      5       10      142          0.045       3.07
slow_cold  10 pF     0.05      0.5     10      458          0.097       27.3
slow_cold  10 pF     0.05      5       10      47           0.030       20.3
slow_cold  1 nF      0.01      0.5     10      24.2         0.0044      0.80
slow_cold  1 nF      0.5       0.5     10      9.1          0.0023      0.64
slow_cold  1 nF      0.5       5       1       8.0          0.0069      0.47
slow_cold  1 nF      0.5       5       10      13.1         0.0085      0.57
slow_cold  1 nF      0.05      50      10      3.3          0.042       0.67
slow_cold  1 nF      0.05      200     10      0.3          0.029       0.67
slow_cold  1 nF      0.05      0.5     30      69.2         0.053       1.23
slow_cold  1 nF      0.05      0.5     100     21.9         0.043       0.79
slow_cold  1 nF      0.05      0.5     10      345          0.0038      23.7
           behind
           3 nH
slow_cold  1 nF      0.05      5       10      348          0.0095      23.7
           behind
           3 nH
=========  ========  ========  ======  ======  ===========  ==========  ========

Only the 220 pF run at 0.5 ohm misses 0.1 LSB. With C_dec behind the bond
wire the DAC side of VREF spikes by about 24 mV at each step, but the spike
has settled by the decision instant, which is why no on-chip decoupling is
needed.

4. Testbench
============

The bench benches/reference.sp holds three copies of one channel's DAC with
its sampler and comparator as the top-plate load, each fed by its own source
of 25 ohm a side at +0.5 LSB about 0.7 V. Every control comes from a PWL
source with 100 ps edges behind 200 ohm, and the comparator's CLK is held
low, as in the DAC bench. Channels A and B take VREF from the network of
section 1. The third copy takes the controls of channel A and VREF straight
from an ideal source, so it shows what channel A would hold and settle to
without the network, at the same time points of the same run. The run starts
from the operating point.

Both channels convert the worst code for the reference with both dither bits
set, which the comparator would also take for this input. The sequence is
listed below.

==============  ==================================  ===========================
Time, ns        Channel B                           Channel A
==============  ==================================  ===========================
5 to 30         tracks, samples at 30
40              dither (its cycle 10)               TRACK rises (its cycle 0)
50              PHIGH6, MSB kept                    tracks
60 to 110       NHIGH5 to NHIGH0, one every 10 ns   tracks
120             reset                               tracks
130                                                 samples
140             TRACK rises                         dither
150 to 210                                          PHIGH6, then NHIGH5 to
                                                    NHIGH0
145 to 215                                          decision instants, every
                                                    10 ns
==============  ==================================  ===========================

The bench prints the figures below. Each measurement starts from a failing
value, and a failed one prints failing figures and ends the run with an
error.

==================  ===========================================================
Figure              Definition
==================  ===========================================================
held_error_lsb      difference between channel A's differential top-plate
                    voltage and the ideal copy's at 139.8 ns, after sampling
                    and before the dither edge, in LSB of 6.25 mV
step_error_lsb      largest such difference at the eight decision instants,
                    5 ns after the dither edge and after each weight, in LSB
vref_droop_mv       largest drop of VREF below the ideal source over the run
==================  ===========================================================

The configuration signoff/reference/gruvic_reference.toml is of kind models
and includes no locked file. It lists the leaf cells with the layouts of the
drawn ones, copies the four locked corners, and holds two rows of its own
(reference_held and reference_step, each at most 0.1 LSB) swept over R_s and
L_s at typ and slow_cold. CI does not run it.
