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
off while CHOPEN is low. Each gate is a 44/0.13 um NMOS in eight fingers with a
bootstrapped gate, in parallel with a 1/0.13 um PMOS whose gate is grounded
while the pair conducts. The bootstrap holds the NMOS gate near the input plus
0.9 of VDDA, which removes the dead band that plain gates show near 0.5 V at
slow_cold.

Every gate has its own boost circuit with a 1.18 pF capacitor, so a boosted
node never reaches a gate that must stay off and no steering devices are
needed. Only the enabled pair switches in a conversion, so the energy is the
same as with shared capacitors. The capacitors are refreshed while CHOPEN is
low (100 ns of every conversion). The chopper opens 10 ns after the sampling
instant, so neither its turn-off edge nor its charge injection reaches the
held value.

The gate is discharged through two cascodes in series above a 2/0.13 um
pull-down. The lower cascode has its gate at VDDA, and a 2/0.13 um PMOS keeper
holds its source at VDDA while the gate is boosted. The upper cascode has its
gate on the boost capacitor's top plate, which follows the switch gate until
the gate has fallen, so the boosted gate voltage is split between the two.
A single cascode at VDDA saw 1.68 V drain to source at slow_cold, because its
source falls by a threshold as soon as the pull-down turns on while the boost
capacitor still holds the gate up. The keeper also precharges the gate
through both cascodes at the turn-on edge.

Both netlists are one flat subcircuit, so the inner nets of the schematic and
of the extracted cell have the same names (``gate_pp``, ``boost_top_pn``,
``stage1_straight``).

1.2 Sampler
-----------

The sampler (``gruvic_sampler``) contains two bootstrapped NMOS switches in
the style of Abo and Gray, one a side, from the chopper outputs to the DAC
top plates. The switch is 8/0.13 um in two fingers that share one drain, so
only one drain strip sits on the top plate. Each switch has a 600 fF cap_cmim
boost capacitor that is charged to VDDA while TRACK is low (110 ns) and placed
between the input and the gate while TRACK is high (90 ns). The falling edge of TRACK is the
sampling instant.

When the switch opens, its gate keeps falling by the input plus a threshold,
and the overlap capacitance carries that fall onto the top plate. The held
value then drops by about 0.3% of the input on each side, which is a
differential gain error of 2.6 mV at full scale. A 1.88 x 1.88 um cap_cmim
from each gate to the other side's top plate (``xcross_p``, ``xcross_n``)
couples the same fall into the opposite plate and cancels the error
differentially. The capacitor scales with the switch width and adds about
5.6 fF to each top plate.

1.3 Boost circuit
-----------------

The chopper and the sampler use the same boost circuit apart from the gate
discharge, which section 1.1 gives for the chopper. A PMOS whose gate is the switch gate
charges the capacitor top plate to VDDA, and an NMOS grounds its bottom plate.
While the switch conducts, a PMOS connects the top plate to the gate and an
NMOS follower connects the bottom plate to the input. A cascode NMOS with its
gate at VDDA sits above the gate pull-down.

In the sampler a keeper PMOS holds the cascode source at VDDA while the
switch conducts, and the pull-down (2 um) is weak against the cascode
(12 um). At the sampling edge the cascode source therefore stays near VDDA
less a threshold while the boosted gate falls. At the track edge the keeper
precharges the gate through the cascode, so the boost capacitor gives the
gate less charge and the floating bottom plate dips only about 50 mV below
ground.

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

1.4 Device voltages
-------------------

The boosted gate reaches the input plus about 0.93 of VDDA, which was 2.08 V
at 1.08 V and 2.29 V at 1.32 V for an input of 1.1 V on the sampler's first
drawing (not measured again since). Several devices therefore
see more than VDDA between two terminals. The thin-oxide limits are 1.65 V
gate to source at 125 C and a drain-source breakdown of at least 2.0 V from
the process specification, and the kit's models flag VGS, VGD, VGB, VDS, VDB
and VSB above 1.6 V.

The sampler bench reads the drain, gate and source nets of every chopper and
sampler device and prints the largest gate-source, gate-drain and
drain-source voltage over the run. The largest sampler value is the cascode's
drain-source voltage at the sampling edge, 1.56 V at slow_cold, which is the
boosted gate less the cascode source held near VDDA less a threshold. Every
other sampler device stays at or below 1.38 V.

The main switch, the follower and the keep device have their gates at the
boosted level and their bulk at VSSA, so their gate-to-bulk voltage reaches
2.3 V. Each of them conducts whenever its gate is boosted, and the inverted
channel then sits at the source and drain potential, so the oxide sees the
gate-to-channel voltage, which is the gate-source voltage of at most 1.38 V.
The n+ junctions on the boosted gate (cascode drain) see up to 2.3 V to the
substrate, far below the junction breakdown of 12 V.

The largest chopper value is 1.51 V, the gate-drain voltage of a boosted
device at ff_cold_fast_rc. The chopper's lower cascode sees at most 1.30 V and
its upper one 0.87 V drain to source. The row device_voltage holds every
chopper and sampler device to 1.65 V at every corner.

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

========================  ===================  ======================================
device                    size                 reason
========================  ===================  ======================================
chopper NMOS              44/0.13 um, ng=8     about 30 ohm at slow_hot
chopper PMOS              1/0.13 um            small, trims the top of the swing
chopper boost capacitor   28 x 28 um, 1.18 pF  about 0.9 of VDDA on the gate
chopper cascodes          two of 6/0.13 um     split the boosted gate voltage
chopper gate pull-down    2/0.13 um            weak against the cascodes
chopper keeper            2/0.13 um PMOS       holds and precharges the cascode source
sampler NMOS              8/0.13 um, ng=2      C_P/C_T against the time constant
sampler boost capacitor   20 x 20 um, 600 fF   about 0.9 of VDDA on the gate
sampler cascode           12/0.13 um           strong against the pull-down
sampler gate pull-down    2/0.13 um            weak, keeps the cascode source up
sampler keeper            2/0.13 um PMOS       holds and precharges the cascode source
cancellation capacitor    1.88 um, 5.6 fF      cancels the overlap feedthrough
========================  ===================  ======================================

4. Layout
=========

The chopper is drawn by ``layout/gruvic_chopper.py`` (158.2 x 78.6 um,
12435 um2) as four gate columns of 37.4 um in a row, each with its 28 x 28 um
boost capacitor above it. The straight and crossed gates into OUTP form the
left half, and the right half is their mirror image into OUTN, so both
outputs see the same wires, crossings and neighbours. The inputs run on two
Metal3 lanes below the columns and change lanes once on the axis, where INN
passes over INP on Metal4. The enable sequencers are mirror images on either
side of the input buffers, in one logic row centred on the axis. Each gate
column has two substrate ties, one beside its main NMOS and one under the off
NMOS's grounded source strip, placed so that every part of the column's NMOS
lies within the 20 um that the kit's latch-up rule LU.b allows from N+Activ
to a tie. Each main NMOS is drawn as eight fingers of 5.5 um, and the
schematic states the same eight fingers, because the model makes one 44 um
finger about 28% stronger at slow_cold than the drawn device. Wire
resistance is not extracted. By hand, at 0.088 ohm a square on Metal3, the
input lane to the far gate adds about 2.9 ohm and the output track from the
far gate about 2 ohm.

The sampler is drawn by ``layout/gruvic_sampler.py`` as one row of devices
(92.5 x 59.8 um, 5528 um2). The P switch is on the left, the N switch is its
mirror image on the right with source and drain swapped, and the shared track
buffer and phase logic sit between them with one n-well for their PMOS. Each
boosted PMOS pair has its own n-well tied to its capacitor top plate. Source
and drain nets drop on Metal2 to Metal3 tracks below the row and gates rise to
tracks above it. Nets whose spans do not overlap share a track, so every net
and its mirror image lie on the same track. The boost capacitors sit above
the left and right halves.

The outputs TOPP and TOPN use no channel track. Each main switch drain goes
straight up on a via stack to TopMetal1, where the cancellation capacitor that
loads the same top plate sits directly above the switch, and the port is the
Metal3 pad of that stack. The capacitor's bottom plate belongs to the far
gate, so the two gates cross the cell to the far capacitor on Metal5 loops
above the gate channel, the gate_n loop nested inside the gate_p loop. The
extraction gives 2.0 fF of wiring on each top plate.

Two other routes were drawn and extracted before this one. With the
cancellation capacitors near the middle and the outputs on the outermost
channel tracks (the first draw), each top plate carried 11.4 fF of wiring.
With the gates crossing on Metal3 channel tracks, each gate carried 29 fF of
wiring instead of 23 fF, and the tracks ran beside the ON and LATE tracks, so
ON coupled 5.4 fF into gate_p and 0.3 fF into gate_n. The held offset was
then 0.3 to 0.55 mV, and 0.02 mV with those couplings removed from the
netlist. TopMetal1 loops gave 28 fF on each gate, because the thick lines
couple 5.3 fF to each other.

The first draw routed the tracks in order of position rather than in mirror
pairs. Its extraction put 8 fF from the P boost capacitor to TOPN and 7 fF
from the P top-PMOS gate to TOPP, and the cell bench showed a 5 mV
differential offset. The mirrored routing brought the offset to 0.4 mV.

Every bench simulates the chopper and the sampler from Magic's extraction with
the fingers of each device joined, which ``make layout`` writes to
``build/merged/`` with ``gruvic/fingers.py``. Fingers of one model and length
that share their gate, bulk and pair of source and drain nets become one
device with ng fingers, their widths, junction areas and perimeters summed,
and every wiring capacitance stays as extracted. The chopper's 150 extracted
MOS devices become 98 and the sampler's 40 become 38, the device counts of
their schematics, and each main switch is then the schematic's w = 44 um,
ng = 8 device with the same junction areas. Both configurations name that
netlist (``extracted``), and signoff checks that it matches the schematic and
holds Magic's capacitance before any bench runs it. The comparator keeps its
extracted netlist as it is, because each unit of its common centroids takes
its own mismatch draw.

The joined device and its eight single-finger copies carry the same dc
current to the last printed digit (one main switch at 0.7 V source and 1.9 V
gate, at ss and -40 C and at tt and 27 C, ``op`` in ngspice), so the two
netlists differ only in the charge terms that the model derives for one
device of eight fingers. The chopper's cell bench at typ gave a worst
tracking time constant of 34.11 ps with the joined netlist against 35.52 ps
with Magic's (``signoff sim`` of ``chopper_cell`` on both netlists, one after
the other). A joined device also takes one mismatch draw where Magic's
fingers took eight, and every instance after it in the netlist draws from a
shifted sequence, so a mismatch sample of the converter is a new draw of the
same statistics.

``signoff run signoff/gruvic_sampler.toml`` passes DRC (0), LVS (match) and the
cell row. Its bench ``benches/sampler_cell.sp`` drives three extracted
samplers at +FS, mid-scale and -FS through 105 ohm and 60 fF a side into the
DAC and comparator, and reads the held value 8 ns after the sampling edge of
the second conversion.

The cell row gave the following figures when the sampler was drawn (commit
a249931), from Magic's extraction of the sampler with the schematic DAC and
the extracted comparator. With the fingers joined, the clean CI run of
005011e gave 0.60, 0.66 and 0.58 mV (section 4 and the failure log).

=========  =============  ===================
corner     held_error_mv  held_gain_error_pct
=========  =============  ===================
typ        0.25           0.021
slow_cold  0.33           0.033
fast_hot   0.18           0.008
=========  =============  ===================

5. Performance
==============

The bench ``benches/sampler.sp`` drives ``gruvic_adc``, so channel A sees the
channel's own input network (2 x 13 um rsil R_in, the input and chopper wire
loads, the shared input wire) and channel B's chopper, sampler, DAC and
comparator in their hold state on the same input. The source is 25 ohm a side.
Supplies and sources ramp up from zero and the run uses uic, because the
operating point search fails at ff, 1.32 V, -40 C with fast passives.

Thirteen conversions run on the timing of the channel. The cases cover a
full-scale input held through a chop reversal, full-scale steps, steps from
either full scale to mid-scale with and without a reversal, half scale with a
reversal, and four full-swing ramps. The held value is the differential top
plate 8 ns after TRACK falls, with the chopper still on and the DAC idle,
against the chop sign times the open-circuit source. Its worst magnitude over
the twelve judged conversions is ``settle_error_mv``, the figure of the
specification's tracking_settling row. The held errors are fitted to a
straight line in the sampler input, which splits them into offset, gain error
and the residue of the fit. The tracked value 0.1 ns before TRACK falls is
printed as ``tracked_error_mv``.

The tracking time constant is taken as the lag of the top plate behind a
50 mV/ns ramp of the source, measured as the time between equal crossings at
0.35 V, 0.7 V and 1.05 V a side. Four ramps cover the rising and falling
direction of all four chopper paths. The spread is the largest difference
within one path.

Every figure below comes from the sampler bench with Magic's extractions of
the chopper, the sampler and the comparator and the DAC schematic: the four
locked corners from the clean CI run of 915b103, and the eight crossed ones
from ``make crossed``. With the chopper and sampler fingers joined, the clean
CI run of 005011e gave held errors of 0.60, 0.68, 0.66 and 0.53 mV, gain
errors of 0.064, 0.076, 0.074 and 0.052%, spreads of 0.048, 0.116, 0.092
and 0.024 ns and largest time constants of 0.389, 0.537, 0.624 and 0.355 ns
at typ, slow_cold, slow_hot and fast_hot, and worst device voltages of
1.52, 1.56, 1.46 and 1.47 V. Each run took about 1.5 to 3.5 minutes of CPU
time, the longer ones with eight runs side by side.

==================  ======  ======  =======  =======  =======  =======  =======  =======  =======
corner              held    offset  gain     residue  spread   tau      sampler  chopper  VDDA
                    mV      mV      %        mV       ns       ns       V        V        pJ
==================  ======  ======  =======  =======  =======  =======  =======  =======  =======
typ                 0.24     -0.09    0.019    0.028    0.049    0.393    1.52     1.40     1.45
slow_cold           0.34     -0.07    0.034    0.038    0.118    0.543    1.56     1.30     1.15
slow_hot            0.33     -0.07    0.032    0.041    0.094    0.630    1.46     1.27     1.19
fast_hot            0.15     -0.11    0.001    0.035    0.024    0.358    1.43     1.47     2.29
ff_low_hot          0.26     -0.08    -0.021   0.045    0.055    0.443    1.37     1.22     1.52
ff_cold_fast_rc     0.13     -0.11    -0.001   0.029    0.027    0.275    1.55     1.50     1.76
fs_low_cold         0.15     -0.07    0.011    0.043    0.081    0.428    1.50     1.28     1.16
sf_low_cold         0.14     -0.08    0.005    0.034    0.105    0.478    1.54     1.26     1.15
fs_high_hot         0.35     -0.10    0.031    0.037    0.028    0.407    1.45     1.50     1.88
sf_high_hot         0.31     -0.11    0.025    0.030    0.034    0.419    1.50     1.48     1.95
ss_cold_fast_rc     0.14     -0.08    -0.007   0.037    0.117    0.464    1.54     1.30     1.13
ff_hot_slow_rc      0.47     -0.10    0.046    0.033    0.026    0.454    1.45     1.47     2.31
==================  ======  ======  =======  =======  =======  =======  =======  =======  =======

The columns are ``settle_error_mv``, ``held_offset_mv``,
``held_gain_error_pct``, ``held_nonlinearity_mv``, ``tau_spread_ns``,
``tau_max_ns``, ``sampler_device_voltage_v``, ``chopper_device_voltage_v``
and ``vdda_energy_pj``. The tracked error is below 0.013 mV at every corner.
Only the two cascodes exceed 1.5 V among the sampler devices. The
specification's limit is 3 mV of held error, and the project's device
voltage row is 1.65 V. The VDDA energy is per conversion of channel A, with
both channels' leakage, and its rise at 125 C is that leakage.

The drawn cell leaves an offset of about 0.1 mV from the residual asymmetry of
the shared logic and its wiring, which the calibration removes.

6. Special cases
================

The switch gate rises about 2.3 ns after TRACK and falls to 0.3 V about
1.3 ns after it at slow_cold (a hand run of one comparator-bench sample,
extracted sampler, gate probed). The sampling instant therefore lags the
falling edge of TRACK by about 1.3 ns at that corner. Both channels carry the
same delay less their mismatch, and the first comparison comes 15 ns after
TRACK falls, so the converter's timing is not affected. The comparator
bench, whose cycles are 10 ns, raises TRACK 2 ns ahead of each cycle for
this reason.

Settling is not what limits the held value, because 90 ns is more than 150
time constants at every corner. What remains is the switch's charge
injection and feedthrough after cancellation, about 0.05% of the input, and
the offset of the drawn cell.

The spread of the tracking time constant is above its 0.05 ns budget at the
slow and cold corners (0.118 ns at slow_cold, 0.117 ns at ss_cold_fast_rc,
0.105 ns at sf_low_cold and 0.094 ns at slow_hot, with the chopper
extracted), and the largest time constant, 0.630 ns at slow_hot, is just
over the 0.6 ns budget. Both grew when the switch went from 10 um in one finger to
8 um in two (0.073 ns and 0.512 ns before), because the switch resistance
rose by about 40%. A 4 um finger is about 11% weaker per micrometre than an
8 um one. Most of the spread is the body effect of the switch.
The rest comes from the gate node's capacitance to fixed nets, which lets the
boosted gate-source voltage fall as the input rises. Removing the gates'
wiring capacitance from the extracted netlist brings the spread at slow_cold
from 0.121 ns to 0.077 ns (Metal3 crossing), and the schematic 8 um switch
gives 0.078 ns. The linear part of the spread cancels between the two sides
of the differential signal.

The spread can be brought back within budget without adding to the top
plate in three ways: less fixed capacitance on the gate nodes (a floor plan
with the two main switches side by side, so the gates need not cross the
cell), a larger boost capacitor as far as the cascode's 1.65 V allows (it
sees 1.56 V now), or a switch whose body follows its source while tracking,
which needs an isolated p-well.

The DAC bench gives C_P/C_T of 3.38% at typ, 3.17% at slow_cold, 3.16% at
slow_hot and 3.64% at fast_hot, with the extracted sampler and comparator,
against the project's 4%. The first draw gave 4.32% at typ and 4.59% at
fast_hot. Of the 0.95% taken off at fast_hot, the outputs without channel
tracks gave about 0.6%, the shared drain of the two fingers about 0.15% and
the narrower switch with its smaller cancellation capacitors about 0.2%.
Each run took about 22 s of CPU time.
