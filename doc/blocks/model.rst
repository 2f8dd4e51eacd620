..
   model.rst  Conversion-level model of the Gruvic converter

==================================
gruvic_model, converter model
==================================

1. Design
=========

The model converts one sample at a time, in real numbers, for both channels
and in the order the control logic starts their conversions. It is written in
SystemVerilog (model/, one module a file) and built with Verilator
(`make model`, build/model/gruvic_model). Its chop and dither sequences come
from the package that the control logic uses (rtl/gruvic_sequence_pkg.sv), so
the model and the transistors see the same signs and dither levels
conversion for conversion.

One conversion of a channel follows the circuit.

1. The input x and its slope dx/dt are taken at the channel's sampling
   instant. The chopper multiplies x by the chop sign s (+1 straight, -1
   crossed), and the sampling network adds its error e_s(u, r), fitted for
   each sign against u = x / 0.8 V and r = (dx/dt) / (2 pi 4.8993 MHz 0.8 V)
   as c0 + c1 u + c2 u^2 + c3 u^3 + c4 r + c5 u r. The held top-plate value
   is s x + e_s.
2. The dither adds its four measured steps as DITHER0 to DITHER3 select
   them: +1/4, +1/2 and +1 LSB on the P side and -1 LSB on the N side.
3. Eight decisions follow. A decision is 1 when the top-plate value plus a
   fresh Gaussian noise draw exceeds the comparator's threshold (its offset).
   After each decision but the last, the next weight, measured on the DAC's
   own top plates, is subtracted for a 1 and added for a 0. The measured
   weights carry the array's gain C_T/(C_T + C_P), so the input is scaled by
   that gain against the DAC.
4. The output chopper mirrors the code by inversion (255 - k) when s is -1,
   as the control logic does.

The notch of each channel then works on the chopped code, where the
channel's offset is a dc level and the input is spread by the chop sign.

=====================  ========================================================
Step                   Operation
=====================  ========================================================
chopped value          z = 4 k_raw + 2 - 512 - q, in quarter LSB, where k_raw is
                       the code before the output chopper and q = d0 + 2 d1 +
                       4 d2 - 4 d3 the dither level
notch error            E = z 2^24 - A
notch accumulator      A <- A + (E >> 18), a step of 2^-18
corrected output       s E / 2^22 + 2040, in sixteenths of an LSB, a 12-bit
                       word that saturates at 0 and 4095, mid-scale between
                       codes 127 and 128
=====================  ========================================================

The notch's time constant is 2^18 conversions of a channel, so a record of
2^22 conversions (2^21 a channel) gives it eight time constants, and its
estimate wanders by about 2^-9.5 of the chopped input's rms value.

The logic's output code is mirrored already, so outside the notch the dither
is taken out as k - c q/4 with c = +1 for a straight code and -1 for a
mirrored one.

2. Parameters
=============

The model bench (``python3 -m gruvic.model``, bench model of
signoff/gruvic.toml) runs the block simulations of gruvic.blocks at its own
corner and mismatch sample before the records, through signoff's header and
netlist, and hands the parameters to the model as plusargs. They are defined
in gruvic_model block parameters (doc/blocks/model_parameters.rst) and
listed below.

====================  =========================================================
Parameter             Source
====================  =========================================================
offset_a, offset_b    each channel's comparator, its own sampler and the DAC's
                      reset-state load as the source, a search in one transient
noise                 .noise of the comparator in its integration phase, an
                      estimate that leaves out the latch
weights, dither       both DACs' single steps on their own top plates, with
                      sampler and comparator as the load
sampling error        channel A's input resistors, chopper and sampler on a
                      4.8993 MHz, -1 dBFS sine into the DAC's reset-state load
                      and the comparator,
                      12 sampling instants a chop sign, fitted for each sign
====================  =========================================================

The sampling error of channel A serves both channels (signoff/pending,
model_sampling_channel_b).

3. Records and Figures
======================

Each record starts from a zero notch state and runs 2^22 conversions, and
its figures are taken over the last 2^14 by gruvic.spectrum (coherent bins,
no window; full scale is a sine of 128 LSB peak). The records and the
figures they give are listed below.

=========================  ====================================================
Record                     Figure
=========================  ====================================================
4.8993 MHz (bin 8027) at   sndr_db, spur_sine_below_fs_db; without the notch,
-1 dBFS, interleaved       sndr_uncalibrated_db and
                           spur_sine_uncalibrated_below_fs_db
dc at 0, 1/8, 1/4 and 3/8  spur_dc_below_fs_db, the worst of the six records;
LSB above the mid-scale    the mid-scale record also gives each channel's final
code centre, and at 121.5  offset estimate against its simulated offset
and 124.25 code LSB
2.3996 MHz (bin 7863) at   sndr_single_db, single-channel mode at 5 MS/s
-1 dBFS, channel A alone
=========================  ====================================================

The chopper maps a dc level x and -x onto the same pair of levels, so both
records near the end of the range are taken at the top; the second is where
the dither and an offset of 1.5 LSB still keep clear of clipping. The
agreement bench runs the model on the 32 conversions of its transistor ramp
(``+record=list``), with the block parameters of the nominal circuit at the
same corner, the transistor run's chop signs and dither levels, and noise
off, and compares the codes one by one.

The model's own tests (tests/test_model.py) check codes of an ideal channel
under both chop signs, over-range codes, the dither and offset steps, a
weight error, a garbled conversion list, the notch's convergence against
(1 - 2^-18)^n, the removal of chopped offsets, and saturation of the
corrected output. A model run takes about 2 s of CPU a record of 2^22
conversions.


4. Results
==========

The figures below come from the model bench in the clean CI run of 8801be4
(``signoff run signoff/gruvic.toml``), 5 mismatch samples at each corner,
with the chopper, sampler and comparator extracted and the DAC schematic in
the block simulations, the offset and sampling decks holding the DAC's
reset-state load. Each cell gives the worst and the best of the five
samples.

==============================  =============  =============  =============  =============
Figure                          typ            slow_cold      slow_hot       fast_hot
==============================  =============  =============  =============  =============
sndr_db                         48.83 - 48.97  48.80 - 48.94  48.74 - 48.92  48.74 - 48.89
sndr_uncalibrated_db            41.05 - 46.40  40.11 - 45.67  42.14 - 46.94  43.09 - 47.75
spur_sine_below_fs_db           90.8 - 114.8   90.1 - 121.5   92.7 - 101.1   87.6 - 106.8
spur_dc_below_fs_db             67.3 - 73.2    65.2 - 77.7    64.3 - 76.9    66.1 - 75.2
sndr_single_db                  47.47 - 47.89  47.55 - 47.92  47.47 - 47.85  47.61 - 47.79
comparator_noise_mv (estimate)  0.214 - 0.216  0.156 - 0.158  0.246 - 0.248  0.300 - 0.303
==============================  =============  =============  =============  =============

The final offset estimates of the mid-scale dc record lie within -0.39 to
+0.31 mV of the simulated offsets over all 40 channel runs; the difference is
the dithered quantiser's error at the two chopped levels, which the notch
cannot tell from an offset. The nominal circuit at typ gives 48.89 dB
(gruvic_model_check.toml), and with the planted DAC fault of that
configuration, which wires half of weight 4's N-side capacitance to weight
3's driver, the same run gives 22.6 dB.

On the agreement bench's 32-sample ramp the model's codes differ from the
transistors' by one in 15, 17, 6 and 6 conversions at typ, slow_cold,
slow_hot and fast_hot, and never by more. At typ and slow_cold the
differences follow the input's sign, as a gain about 0.5% smaller in the
model would give (fitted gain error 3.95% on transistors against 3.4% from
the DAC's measured steps). The DAC steps are measured with the comparator
held in reset, so the kickback of its clock edges on the top plates during
a conversion is a likely cause; it was not traced further.
