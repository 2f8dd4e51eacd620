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
2. The dither adds its two measured steps, d1 and d0, as DITHER1 and DITHER0
   select them.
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
                       the code before the output chopper and q the dither level
notch error            E = z 2^24 - A
notch accumulator      A <- A + (E >> 18), a step of 2^-18
corrected output       s E / 2^22 + 2040, in sixteenths of an LSB (12 bits),
                       mid-scale between codes 127 and 128
=====================  ========================================================

The notch's time constant is 2^18 conversions of a channel, so a record of
2^22 conversions (2^21 a channel) gives it eight time constants, and its
estimate wanders by about 2^-9.5 of the chopped input's rms value.
