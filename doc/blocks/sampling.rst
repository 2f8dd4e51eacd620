..
   ----------------------------------------------------------------------------
   sampling.rst  Input chopper and bootstrapped sampler
   ----------------------------------------------------------------------------

======================================
Input chopper and bootstrapped sampler
======================================

1. Design
=========

1.1 Chopper
-----------

The chopper (``gruvic_chopper``) contains four transmission gates. The straight
pair connects INP to OUTP and INN to OUTN while CHOP is low, and the crossed
pair connects INP to OUTN and INN to OUTP while CHOP is high. Both pairs are
off while CHOPEN is low. Each gate is a 44/0.13 um NMOS with a bootstrapped gate
in parallel with a 1/0.13 um PMOS whose gate is grounded while the pair
conducts. The bootstrap holds the NMOS gate near the input plus VDDA, which
removes the dead band that plain gates show near 0.5 V at slow_cold.

Every gate has its own boost circuit, so there are four boost capacitors
instead of one per input node steered to two gates. Only the enabled pair
switches in a conversion, so the energy is the same as with shared capacitors.
The separate circuits need no steering devices between boosted nodes, each is
the same circuit as the sampler's, and a boosted node never reaches a gate
that must stay off. The cost is two more capacitors and about fourteen more
devices.

The boost capacitors are refreshed while CHOPEN is low (100 ns of every
conversion).

1.2 Sampler
-----------

The sampler (``gruvic_sampler``) contains two bootstrapped NMOS switches in
the style of Abo and Gray, one a side, from the chopper outputs to the DAC
top plates. The switch is 10/0.13 um, which keeps its share of the top-plate
parasitic near 10 fF. Each switch has a 600 fF cap_cmim boost capacitor that
is charged to VDDA while TRACK is low (110 ns) and placed between the input
and the gate while TRACK is high (90 ns). The falling edge of TRACK is the
sampling instant.

1.3 Boost circuit
-----------------

Both cells use the same boost circuit. A PMOS whose gate is the switch gate
charges the capacitor top plate to VDDA, and an NMOS grounds its bottom plate.
While the switch conducts, a PMOS connects the top plate to the gate and an
NMOS follower connects the bottom plate to the input. The gate of that PMOS is
tied to the bottom plate, so every device sees at most VDDA between any two
terminals, as in the Abo and Gray circuit. A cascode NMOS with its gate at VDDA
protects the gate pull-down.

Each cell derives three internal controls from its own buffered input, and
the order of their edges is fixed by the logic that makes them.

======  ==========================================  =========================
signal  function                                    edge order
======  ==========================================  =========================
on      connects the boosted top plate to the gate  rises last, falls first
off     pulls the gate to VSSA                      between the other two
late    grounds the boost bottom plate              falls first, rises last
======  ==========================================  =========================

The bottom plate is grounded only after the gate has fallen, because a
grounded bottom plate pulls the input through the follower while the switch
still conducts.

2. Ports
========

The chopper has the following ports.

==========  =========  ==================================================
port        direction  function
==========  =========  ==================================================
inp, inn    in         differential input from R_in
outp, outn  out        chopped output to the sampler
chop        in         chop sign, low for the straight pair
chopen      in         enable, both pairs off while low
vdda        supply     1.08 V to 1.32 V
vssa        supply     ground
==========  =========  ==================================================

The sampler has the following ports.

==========  =========  ==================================================
port        direction  function
==========  =========  ==================================================
inp, inn    in         chopper outputs
topp, topn  out        DAC top plates
track       in         tracks while high, samples on the falling edge
vdda        supply     1.08 V to 1.32 V
vssa        supply     ground
==========  =========  ==================================================

3. Device sizes
===============

The main devices are listed below. Control logic uses minimum inverters and
NOR gates on VDDA.

=======================  ===================  ==================================
device                   size                 reason
=======================  ===================  ==================================
chopper NMOS             44/0.13 um           about 30 ohm at slow_hot
chopper PMOS             1/0.13 um            small, trims the top of the swing
chopper boost capacitor  28 x 28 um, 1.18 pF  about 0.9 of VDDA on the gate
sampler NMOS             10/0.13 um           top-plate share near 10 fF
sampler boost capacitor  20 x 20 um, 600 fF   about 0.9 of VDDA on the gate
gate pull-down           4/0.13 um, cascoded  sets the sampling edge     
=======================  ===================  ==================================

4. Performance
==============

The bench ``benches/sampler.sp`` drives the chain through 25 ohm a side and a
50 ohm rsil R_in into ``gruvic_cdac`` (every control low) and
``gruvic_comparator`` (clock low). It runs fifteen back-to-back conversions on
the timing of the channel. The cases cover a full-scale input held through a
chop reversal, full-scale steps with and without a reversal, and steps from
either full scale to mid-scale with and without a reversal. The settling
error is the differential top-plate voltage 0.1 ns before TRACK falls, against
the chop sign times the open-circuit source.

The tracking time constant is taken as the lag of the top plate behind a
50 mV/ns ramp of the source, measured as the time between equal crossings at
0.35 V, 0.7 V and 1.05 V a side. The lag behind a ramp equals the sum of the
path's time constants, and it is the quantity that a signal-dependent
tracking delay adds to a sine. Four ramps cover the rising and falling
direction of all four chopper paths. The spread is the largest difference
within one path.

All figures below come from the schematic, from ``signoff sim`` runs of the
sampler bench at the corner named.

=========  ================  =============  ==========  ================
corner     settle_error_mv   tau_spread_ns  tau_max_ns  boost_energy_pj
=========  ================  =============  ==========  ================
typ        0.0003            0.021          0.305       0.77
slow_cold  0.0002            0.047          0.385       0.60
slow_hot   0.0008            0.037          0.479       0.62
fast_hot   0.0037            0.010          0.289       1.09
=========  ================  =============  ==========  ================

The specification's limits are 3 mV of settling error at every corner, and
the budgets are 0.05 ns of spread and about 0.6 ns of time constant. The boost
energy is per conversion of one channel, control buffers included. At typ it
gives 7.7 uW for both channels at 10 MS/s against a 15 uW budget. The rise at
fast_hot is leakage of the boosted nodes at 125 C.

The sampler's share of the top-plate parasitic, from a hand AC analysis of the
schematic in hold, is 9.3 fF to 10.4 fF a side over 0.3 V to 1.1 V at tt and at
ff, 125 C. It includes a 1 fF estimate of the stub to the top-plate bus.

5. Special cases
================

The settling error is far below 1 mV, because 90 ns is more than 150 time
constants at every corner. What remains is leakage and the accuracy of the
simulator.

Slow_cold leaves the least margin on the spread (0.047 ns against 0.05 ns).
Most of it comes from the body effect of the sampler switch, whose width is
held by the top-plate parasitic. The rising and falling directions at one level
differ by up to 12 ps there, and this part cancels between the two sides of
the differential signal.
