..
   ----------------------------------------------------------------------------
   model_parameters.rst  Block simulations behind the converter model
   ----------------------------------------------------------------------------

======================================
Converter model parameters from blocks
======================================

1. Design
=========

The real-number model of both channels takes its comparator offsets, its
comparator noise, its DAC weights and its sampling error from block
simulations of the same corner and mismatch sample. ``python3 -m
gruvic.blocks`` runs four ngspice decks from ``benches/model/`` one after
another, each with one thread, through the corner header and the cells'
netlist that signoff gives to a command bench. It writes ``params.json`` into
the run folder (``$SIGNOFF_DIR``) and exits non-zero when a deck fails or a
figure can't be read. Nothing is kept between runs.

The chopper, the sampler and the comparator are the extracted layouts
(capacitance only), and the DAC is the schematic. Each block runs alone with
its real load, as the following table gives.

===================  ==========================  ==================================
deck                 blocks                      load and source
===================  ==========================  ==================================
comparator_offset    comparators A and B         each with its own sampler, the
                                                 DAC's reset-state load, rsil input
                                                 resistors and a 25 ohm source, as
                                                 in the comparator testbench
comparator_noise     comparator                  10 fF on each output, inputs
                                                 held for .noise, or at the common
                                                 mode through 25 ohm with 1.6 pF
                                                 of MIM capacitor for the transient
cdac_steps           DACs A and B                each with its own sampler and
                                                 comparator held in reset, as in
                                                 the DAC testbench
sampling             channel A's input resistors 25 ohm a side, 30 fF of shared
                     chopper, sampler and        input wire, the DAC's reset-state
                     comparator, wires as in     load, CLK low
                     gruvic_channel
===================  ==========================  ==================================

1.1 Comparator offset
---------------------

The offset is referred to the top plates. The comparator decides high (OUTP
high, which the control logic reads as dec) exactly when v(topp) - v(topn) is
above the offset. Each comparator is searched in one transient by the
comparator testbench's method: a bench-side successive approximation whose
trial level reaches the top plates from a real source through the sampler,
one 10 ns cycle a bit, with no decision trials. The search spans +/-20 mV in
nine steps of 78.1 uV, the testbench's resolution over half its range. In the
last step the top plates' difference from the source (the sampler's held
offset, -0.09 to -0.21 mV in the runs below) is added, so the figure is the
threshold on the top plates rather than on the source. An offset at either
end of the range fails the run.

1.2 Comparator noise
--------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the comparator noise is an estimate from ``.noise``. The
comparator is held at the first instant of its integration phase: CLK high,
and noiseless testbench sources hold both pair drains and both StrongARM
outputs at VDDA, as the reset left them. Only the input pair and the tail
switch then conduct, and the pair's differential drain current is the
output. The input-referred spectrum, flicker included, is weighted by the
power gain of an integration over T, ``|sin(pi f T)/(pi f T)|^2``, and
integrated from 1 Hz to 1 THz. T runs from the tail gate at half supply to
the StrongARM outputs' common mode 0.4 V below VDDA, about the latch PMOS
threshold, in a transient of a second comparator in the same deck.

The estimate is that of the input pair over the integration phase. The latch
devices, which add their noise once they conduct, and the regeneration are
left out, so the figure is low by their share. The pair's current falls as
its drains discharge, which the held point at full drain voltage does not
follow. The noise is taken as white from one conversion to the next,
although its flicker part is correlated over many conversions. The
architecture budgets 0.8 mV rms for the comparator (Gruvic Architecture,
section 4).

1.3 DAC steps
-------------

Each weight is measured as in the DAC testbench. The top plates are reset to
the common mode through the sampler, and PHIGH0 to PHIGH6, DITHER1,
DITHER0, DITHER3 and DITHER2 rise in turn for 10 ns, 20 ns apart. A step is the top plates'
differential voltage 9.8 ns after the control rises against the voltage
0.2 ns before, in LSB (6.25 mV). weights_lsb[i] is the step of PHIGH i,
positive for a fall, and dither_lsb holds the steps of DITHER0 to DITHER3,
positive for a rise of the differential voltage (DITHER3, on the N side, is
negative). cp_ratio_pct is 100 (64/w6 - 1). Both DACs take the same
controls, and every unit capacitor draws its own mismatch.

1.4 Sampling error
------------------

Channel A samples a 4.8993 MHz differential sine of 0.8 V 10^(-1/20) peak
about 0.7 V from 25 ohm a side through its input resistors, chopper and
sampler. TRACK, CHOPEN and CHOP come through 200 ohm with 100 ps edges. For
each sampling instant n, x_n is the source's differential voltage at the
nominal sampling instant (TRACK's driver at half supply, falling, where the
control logic's clock edge puts it), xdot_n its time derivative, and y_n the
top plates' difference 8 ns later. With s = +1 for the straight chopper
(CHOP low) and -1 for the crossed one, the error e_n = y_n - s x_n in mV is
fitted by least squares for each sign as::

    e = c0 + c1 u + c2 u^2 + c3 u^3 + c4 r + c5 u r

with u = x / 0.8 V and r = xdot / (2 pi 4.8993 MHz 0.8 V). c4 is mostly the
delay between the nominal and the effective sampling instant, and c5 its
change with the input level. x and xdot come from a sine fitted to the
recorded source, which must match it within 1 uV.

The record holds 25 conversions in a shortened schedule of 20 ns tracking
and 20 ns hold. The first follows power-up and is left out, the next 12 are
straight and the last 12 crossed, which spreads each sign's instants over
more than two cycles of the sine. The chopper conducts through each sign's
conversions, and CHOP changes once, with the chopper off. The first
conversion starts 100 ns after power-up, so that every boost capacitor has
charged as in the converter's 100 ns off time. A fit that meets fewer than
12 instants, instants that leave the six terms undetermined, or an error
above 50 mV rms (a swapped chop sign) fails the run.

The deck runs channel A alone. Channel B's input resistors and its chopper,
which is off while channel A tracks, are left out, and with them their load
on the shared input. Channel B's chopper and sampler are not simulated, so
the fit describes channel A with its own mismatch draw.

2. Parameter File
=================

``params.json`` holds the keys below, every number a float.

======================================  ======================================
key                                     content
======================================  ======================================
corner, seed                            SIGNOFF_CORNER, SIGNOFF_SEED (0 for
                                        the nominal run)
comparator.offset_a_mv, offset_b_mv     offsets on the top plates, mV
comparator.noise_mv                     input-referred rms estimate, mV
comparator.noise_note                   how the estimate was made, one line
cdac.a, cdac.b: weights_lsb             steps of PHIGH0 to PHIGH6, LSB
cdac.a, cdac.b: dither_lsb              steps of DITHER0 to DITHER3, LSB
cdac.a, cdac.b: cp_ratio_pct            100 (64/w6 - 1), %
sampling.straight, sampling.crossed     c0 to c5, mV
sampling.rms_residual_mv                rms of each fit's residual, mV
sampling.points                         instants of each fit
======================================  ======================================

The command also prints every parameter and the CPU seconds of each deck as
``name = value`` lines.

3. Results
==========

The runs below were made with ``signoff sim signoff/gruvic.toml model``
(``--samples 0`` for the nominal runs, ``--samples 2`` for samples 1 and 2),
one run at a time, on the extracted chopper, sampler and comparator and the
DAC schematic. The comparator figures are given in the following table.

=================  =========  =========  ========  ============
run                offset A   offset B   noise     integration
                   mV         mV         mV rms    ps
=================  =========  =========  ========  ============
typ                0.032      0.032      0.215     99.8
slow_cold          0.051      0.051      0.157     170.2
typ, sample 1      -1.651     -2.706     0.214     101.0
typ, sample 2      -2.047     -5.021     0.215     99.6
=================  =========  =========  ========  ============

The pair carries 456 uA a side at the held point at typ and 299 uA at
slow_cold. The input-referred density is 3.0 nV/sqrt(Hz) at 1 GHz and
11.8 nV/sqrt(Hz) at 1 MHz at typ, and the flicker part adds 0.03 mV to the
0.21 mV of the white part.

The DAC steps are given in the following table in LSB, w0 to w6 for PHIGH0
to PHIGH6 and d0 and d1 for DITHER0 and DITHER1. At the nominal corners both
channels are equal. These runs were made before the coarse dither steps
DITHER2 and DITHER3 were added; in the clean CI run of 7181b96 the DAC bench
gives +0.967 and -0.967 LSB for them at typ.

================  ======  ======  ======  ======  =======  =======  =======  ======  ======  =====
run               w0      w1      w2      w3      w4       w5       w6       d0      d1      C_P %
================  ======  ======  ======  ======  =======  =======  =======  ======  ======  =====
typ               0.9673  1.9345  3.8691  7.7382  15.4764  30.9529  61.9069  0.2421  0.4837  3.381
slow_cold         0.9693  1.9386  3.8772  7.7543  15.5086  31.0173  62.0359  0.2422  0.4848  3.166
typ, sample 1, A  0.9668  1.9372  3.8841  7.7305  15.4666  30.9553  61.8891  0.2419  0.4800  3.411
typ, sample 1, B  0.9724  1.9338  3.8595  7.7304  15.4908  30.9220  61.9380  0.2447  0.4865  3.329
typ, sample 2, A  0.9648  1.9353  3.8685  7.7529  15.4820  30.9641  61.9079  0.2414  0.4843  3.379
typ, sample 2, B  0.9661  1.9390  3.8738  7.7308  15.4790  30.9137  61.9376  0.2404  0.4856  3.330
================  ======  ======  ======  ======  =======  =======  =======  ======  ======  =====

The C_P ratios at typ and slow_cold agree with the DAC testbench's 3.38% and
3.17% in the project's sign-off run (Gruvic, section 1).

The sampling fits are given in the following table, in mV, each from 12
instants.

=======================  ======  ======  ======  ======  ======  ======  ========
run, sign                c0      c1      c2      c3      c4      c5      residual
=======================  ======  ======  ======  ======  ======  ======  ========
typ, straight            -0.073  0.053   -0.033  -0.096  0.480   0.005   0.005
typ, crossed             -0.082  -0.007  -0.010  0.030   -0.463  0.033   0.004
slow_cold, straight      -0.022  0.022   -0.117  -0.128  5.247   0.051   0.016
slow_cold, crossed       -0.055  0.119   -0.035  -0.105  -5.233  0.153   0.010
typ, sample 1, straight  0.030   -0.135  -0.023  -0.068  0.745   0.013   0.008
typ, sample 1, crossed   0.024   0.154   -0.000  0.035   -0.735  0.038   0.006
typ, sample 2, straight  -0.097  -0.020  -0.030  -0.041  0.087   -0.014  0.005
typ, sample 2, crossed   -0.107  0.025   -0.002  0.038   -0.072  0.032   0.003
=======================  ======  ======  ======  ======  ======  ======  ========

At slow_cold, c4 of 5.2 mV puts the held value 0.21 ns later on the sine
than the nominal instant, which is the sampler's gate delay less the
tracking lag. The slow_hot and fast_hot corners were not run.

4. Checks
=========

4.1 Offset against the comparator testbench
-------------------------------------------

A comparator's mismatch draw depends on every instance of the cell in the
netlist and on their order, so the first of two comparators does not draw
what a lone comparator draws at the same seed. At typ, sample 2, the
comparator testbench gave -2.305 mV for its lone device. Its run deck, rerun
by hand with a second comparator (inputs at 0.7 V) added after its device,
gave -1.836 mV, whether the added comparator shared the clock or had it
grounded. With the second comparator added before the device it gave
-4.883 mV. The offset deck's source-referred offsets of A and B in the
same sample are -1.836 mV and -4.883 mV, equal to the last digit, so the
method and its sign agree with the testbench for the same draw. The offsets
in section 3 add the sampler's held offset of -0.21 and -0.14 mV.

4.2 Shortened sampling schedule
-------------------------------

``python3 -m gruvic.blocks --schedules``, under the environment of the
nominal typ run, fits the shortened record and a record in the converter's
schedule: 90 ns tracking in 200 ns conversions, the chopper on from the start
of each tracking phase to 10 ns after its end, and CHOP 10 ns ahead. The
latter is built from eight runs of five conversions each, whose sines start
45 degrees apart, giving 16 instants a sign. In both records the sign changes
once, after the straight conversions. The two fits are compared as the
rms difference of the fitted error over a -1 dBFS sine, as the following
table gives.

==========  ===============  ===============  ===============
sign        short, c4 in mV  real, c4 in mV   rms difference
==========  ===============  ===============  ===============
straight    0.480            0.497            0.016 mV
crossed     -0.463           -0.491           0.024 mV
==========  ===============  ===============  ===============

Both differences are within 0.1 mV, so the shortened schedule stands for the
converter's at typ. The residuals of the real schedule's fits are 0.012 and
0.010 mV. The check was run at typ only. At the hot corners the boosted
gates of the chopper, which conduct for about 500 ns in the shortened
schedule against 100 ns in the converter, droop more through leakage, which
was not simulated.

5. Run Time
===========

The CPU seconds of each deck, from the ngspice process alone, are given in
the following table. Other work ran on the machine at the same time (load
average 3 to 5 on 8 cores), and the same sampling deck took from 54 to 73 s
at typ in different runs.

=================  ======  =====  =====  ========  =====
run                offset  noise  DAC    sampling  total
=================  ======  =====  =====  ========  =====
typ                33.2    2.4    14.6   72.5      123
slow_cold          40.7    2.4    14.3   91.5      149
typ, sample 1      52.3    2.7    19.7   81.2      156
typ, sample 2      54.1    2.0    14.9   72.6      144
=================  ======  =====  =====  ========  =====

The architecture gives the model bench 40 CPU minutes for its 20 runs, about
2 minutes a run for these simulations and the model's records together
(Gruvic Architecture, section 5). Every run above takes more than that for
the block simulations alone. Most of the time goes to evaluating the PSP
devices at the sampler's and comparator's edges. An early version of the
offset deck with the DACs left out took less than half the time, although
the DACs only hold their bottom plates in reset. The sampling deck is at its
floor of 12 instants a sign. The schedule check took 55 s for the shortened
record and 22 to 32 s for each of the eight real-schedule runs.

The offset and sampling decks now hold the DAC's reset-state load
(benches/dac_reset_load.spice, the comparator testbench's load) in place of
the DAC cell, which keeps its reset state through both decks; the figures of
section 3 were made with the DAC cell. Both versions of each deck were run
side by side on the run folder of ``signoff sim signoff/gruvic.toml model
--corner typ``, sample 1, with the following results.

=====================  =================  =================
figure                 DAC cell           reset-state load
=====================  =================  =================
offset A, mV           -1.651             -1.590
offset B, mV           -2.692             -2.664
offset deck, CPU s     69                 26
sampling deck, CPU s   89                 51
=====================  =================  =================

The offsets move by less than one search step (78 uV), and the two sampling
fits differ by 0.055 mV rms over the sine for the straight sign and 0.049 mV
for the crossed one, against their residuals of 0.005 mV; the largest
change is in c4, 0.73 to 0.82 mV, a sampling instant about 3 ps later.
