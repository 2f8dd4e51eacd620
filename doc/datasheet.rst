..
   ----------------------------------------------------------------------------
   datasheet.rst  Gruvic 8-bit time-interleaved SAR ADC, datasheet
   ----------------------------------------------------------------------------

==========================================================
Gruvic, 8-bit 10 MS/s two-channel time-interleaved SAR ADC
==========================================================

1. Description
==============

Gruvic is an 8-bit successive-approximation converter of two interleaved
channels on IHP SG13G2, for phase-current sensing in motor control. From a
100 MHz clock each channel converts at 5 MS/s in 20 cycles, channel B ten
cycles behind A, for 10 MS/s in all. With MODE high, channel A converts
alone at 5 MS/s and channel B is held idle.

Each channel has an input chopper of four cross-coupled bootstrapped
transmission gates, a bootstrapped NMOS sampling switch pair, a split
binary capacitive DAC that samples on its top plates and switches its bottom
plates between VREF (0.8 V) and VSSA, and a StrongARM comparator with an SR
latch. The differential full scale is nominally 1.6 Vpp, one LSB 6.25 mV.
One SystemVerilog block, gruvic_control, sequences both channels.

The offset mismatch between the channels, which would leave a tone at fs/2,
is removed in the background. The chopper multiplies each channel's input
by a pseudorandom sign, the logic mirrors the code back with the same sign,
and an accumulator notch of step 2^-18 on each channel's chopped codes then
tracks the channel's offset, which it subtracts. A subtractive dither of -1
to +1.75 LSB in steps of 1/4 LSB from a second sequence keeps the channel
means free of quantisation error and of the DAC's nonlinearity next to the
major transitions for dc inputs. The corrected output carries four
fractional bits. The notch is delivered as the converter model's
(section 6); the control logic provides the code, its channel, its chop
sign and its dither level for it.

The block diagram shows one channel in full; channel B is identical and
shares the input pins.

.. code-block:: text

                 +------------------------ channel A (B identical) ----------------------+
    INP --+------| rsil  |-| chopper      |-| bootstrapped |-| split binary |-| StrongARM |--+-- dec_a
    INN --+--+   | 50 ohm| | 4 boosted TGs| | NMOS pair    | | CDAC, dither | | + SR latch|  |
          |  |   +----------------^-----------------^-----------------^---------------^-----+  |
          |  |             chop, chopen           track       phigh, nhigh, dither     cclk    |
          |  |   +-----------------------------------------------------------------------------v--+
          |  |   | gruvic_control: SAR sequence, alternation, chop and dither LFSRs,               |
          |  |   | output chopper (255 - k), MODE                          clk 100 MHz, rst_n     |
          |  |   +---------------------------------------------------------------------------^---+
          +--+-------- channel B ---------------------------------------------------------- dec_b

2. Pins
=======

The hard IP has the pins listed below. The analog part (gruvic_adc) and the
control logic (gruvic_control) are delivered as separate blocks joined by
the channel controls, which are listed after the pins.

===================  ======  ==================================================
Pin                  Dir     Function
===================  ======  ==================================================
INP, INN             in      differential input, 0.7 V common mode, 1.6 Vpp
                             nominal full scale
VDDA                 supply  analog supply, 1.08 to 1.32 V
VREF                 supply  DAC reference, 0.8 V, decoupled (section 8)
VSSA                 supply  analog ground
VDDD                 supply  logic supply, as VDDA
CLK                  in      100 MHz conversion clock
RST_N                in      asynchronous reset, active low, synchronised
MODE                 in      high: channel A alone at 5 MS/s, B idle;
                             synchronised
CODE[7:0]            out     code, mirrored back by the chop sign
CODE_VALID           out     high for one cycle with each valid code
CODE_CHANNEL         out     0 for channel A, 1 for B
CODE_CHOP            out     1 when the code was taken with the crossed chopper
CODE_DITHER[3:0]     out     dither bits of the code; the level is
                             d0 + 2 d1 + 4 d2 - 4 d3 quarter LSB
===================  ======  ==================================================

The channel controls run between the logic and each channel, suffixed _a
and _b.

===================  ======  ==================================================
Signal               Dir     Function
===================  ======  ==================================================
track                logic   sampler on; its fall is the sampling instant
chopen, chop         logic   chopper on, and its sign (1 crossed)
cclk                 logic   comparator clock, the clock gated by the
                             comparison window
phigh[6:0],          logic   DAC weight i switched for a decision of 1 or 0
nhigh[6:0]
dither[3:0]          logic   dither steps: +1/4, +1/2 and +1 LSB on the P
                             side, -1 LSB on the N side
dec                  analog  comparator decision, 1 when the P top plate is
                             higher
===================  ======  ==================================================

3. Timing
=========

Each channel follows the schedule below. Channel B runs it 10 cycles after
A, so each channel's DAC steps and reset fall in the other's tracking
window and end 10 ns before its sampling instant.

===========================  ==================================================
Cycle of 10 ns               Action
===========================  ==================================================
19 of the previous           CHOP takes the new sign, chopper off
conversion
start of 0                   TRACK and CHOPEN rise
start of 9                   TRACK falls: the sampling instant (90 ns of
                             tracking)
start of 10                  CHOPEN falls, DITHER applied
10 to 17                     eight comparisons; CCLK is high in the second
                             half of each cycle, the decision is registered at
                             the next rising edge, which also steps the DAC
start of 18                  code registered with its chop sign and dither,
                             DAC and DITHER back to reset
start of 19                  CODE_VALID high for one cycle
===========================  ==================================================

The chop sign comes from a 23-bit LFSR (x^23 + x^18 + 1) and the dither
from a 31-bit LFSR (x^31 + x^28 + 1), with fixed seeds; the chop sequence
advances one step and the dither sequence four for every conversion that
starts. A code taken with the crossed chopper is
mirrored by inversion (255 - k), which never wraps at the ends of the range.
The routed logic meets its timing at 100 MHz with 0.11 ns of worst slack at
the slow and fast corners with a 5% derate (gruvic_control, conversion
logic, section 5).

4. Operating Modes
==================

4.1 Interleaved
---------------

With MODE low both channels convert, A and B in turn, and the codes leave
at 10 MS/s with CODE_CHANNEL alternating. This is the normal mode, for
which the electrical characteristics of section 7 are given.

4.2 Single Channel
------------------

With MODE high, channel A converts alone at 5 MS/s and channel B's chopper,
sampler and DAC stay in reset with its comparator clock stopped. MODE is
synchronised by two registers, and B is idled or woken only between its
own conversions, so a change of MODE never cuts a conversion short. The
converter bench changes MODE once each way at typ and counts no fault
(mode_errors = 0), and the logic bench changes it at every one of the 20
phases of the frame.

4.3 Reset and Wake-up
---------------------

RST_N clears every output at once, before any clock edge. After reset, and
for channel B after MODE returns low, a channel marks no code valid before
it has completed one conversion that tracked, so the first conversion of
each channel after reset or wake-up gives no CODE_VALID. The boost
capacitors of the chopper and sampler charge in that first hold phase. The
Icarus reset test leaves no unknown output bit and no early valid code, and
the logic bench resets the logic in the middle of a conversion of each
channel.

5. Calibration
==============

The notch of each channel works on the channel's chopped codes, where the
offset is a dc level and the input is spread by the chop sign. Its time
constant is 2^18 conversions of that channel, 52 ms in interleaved mode, so
after 2^22 conversions (0.42 s) from a zero state eight time constants have
passed and an initial offset of one LSB is left at 0.03% of itself. The
estimate wanders by about 2^-9.5 of the chopped input's rms value, which
the chop sign spreads into noise, not into a tone. The convergence of the
notch is shown below for the model at typ on the nominal circuit (section
6), for a dc input at mid-scale and for the 4.9 MHz sine, whose larger
chopped signal makes the estimate wander by about 1 mV.

.. image:: plots/notch_convergence.png

The calibration holds for any input uncorrelated with the chop sequence,
dc and fs/2 included. An input that follows the chop sequence, or a chop
sign that the output chopper gets wrong, leaves the offset in the output;
the measurement tests show that a record with a swapped chop sign fails the
spur row.

6. Model
========

A real-number SystemVerilog model of both channels with the notch
(gruvic_model, model/) gives the rows that need records longer than a
transistor simulation can run. Its parameters come from block simulations
of the extracted chopper, sampler and comparator and the schematic DAC at
the same corner and mismatch sample, in the same run: each channel's
comparator offset, the DAC weights and dither steps of each channel, the
sampling error fitted against input level and slope for each chop sign,
and the comparator's input-referred noise, which is a .noise estimate and
says so (gruvic_model, converter model, section 2). The model converts 2^22 conversions a
record from a zero notch state and the spectrum is taken over the last
2^14.

7. Electrical Characteristics
=============================

The figures below hold over 1.08 to 1.32 V and -40 to 125 C at the four
corners typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, slow
passives), slow_hot (ss, 1.08 V, 125 C, slow passives) and fast_hot (ff,
1.32 V, 125 C, fast passives). The minimum and maximum are taken over the
corners (and over the mismatch samples where a row has them). The source
says whether a figure comes from the model, a schematic or an extracted
layout. Every figure comes from the run named in section 7.4.

7.1 Dynamic Performance
-----------------------

The dynamic figures come from the model, after 2^22 conversions from a zero
notch state, over the last 2^14 (section 6). Minimum and maximum are taken
over 5 mismatch samples at each of the four corners; typical is the nominal
circuit at typ.

==================================  =======  =======  =======  ======  ======
Parameter                           Min      Typ      Max      Unit    Source
==================================  =======  =======  =======  ======  ======
SNDR, 4.9 MHz at -1 dBFS,           48.66    48.89    48.98    dB      model
interleaved (at least 44)
SNDR before calibration             40.3              48.3     dB      model
fs/2 spur, 4.9 MHz sine, below      89.2              114.2    dB      model
full scale (at least 60)
fs/2 spur, dc input, worst of six   63.2              80.5     dB      model
levels, below full scale (at
least 60)
SNDR, single channel, 2.4 MHz at    47.40             47.93    dB      model
-1 dBFS (stretch, at least 46)
Comparator noise, input-referred,   0.16     0.21     0.30     mV rms  .noise
estimate                                                               estimate
==================================  =======  =======  =======  ======  ======

The spectra before and after calibration and the transfer of the model at
typ on the nominal circuit are shown below.

.. image:: plots/model_spectrum.png

.. image:: plots/model_transfer.png

7.2 Transfer and Static Performance
-----------------------------------

The transfer figures come from the transistor benches with the control
logic in ngspice: the 32-sample ramp at every corner (agreement bench) and
the ramp, the 4.69 MHz sine and the MODE change at typ (converter bench).
Code error is taken against the ideal transfer after a fitted gain and
offset.

==================================  =======  =======  =======  ======  =============
Parameter                           Min      Typ      Max      Unit    Source
==================================  =======  =======  =======  ======  =============
Resolution                                   8                 bit
Code error, 32-sample ramp (at      0.47     0.50     0.56     LSB     extracted
most 1)                                                                cells
Code error, ramp and sine at typ             0.55              LSB     extracted
(at most 1)                                                            cells
Gain error (from C_P/C_T)           3.1      3.2      3.5      %       extracted
                                                                       cells
Full scale, clipping level of the   1.546    1.551    1.551    Vpp     extracted
fitted transfer (nominal 1.6)                                          cells
Model against transistors, code              1        1        LSB     model and
for code (at most 1)                                                   transistors
MODE change faults                           0                         extracted
                                                                       cells
==================================  =======  =======  =======  ======  =============

The codes of the converter bench at typ are shown below.

.. image:: plots/converter_codes.png

7.3 Blocks
----------

The block figures are given below; the comparator's come from 30 mismatch
samples at each corner.

==================================  =======  =======  =======  ======  =============
Parameter                           Min      Typ      Max      Unit    Source
==================================  =======  =======  =======  ======  =============
Comparator decision time at 3 mV    0.42     0.60     1.02     ns      extracted
beyond the offset (at most 3)
Comparator offset, sigma (at most   2.83     2.90     3.24     mV      extracted
6)
Held value error after the          0.65     0.68     0.77     mV      extracted
sampling edge, full-scale step
with a chop reversal (at most 3)
Device voltage, worst of chopper    1.47     1.52     1.57     V       extracted
and sampler (at most 1.65)
C_P/C_T of the DAC (at most 4)      3.11     3.33     3.59     %       DAC schematic
DAC step error 5 ns after an edge   0.0003            0.0006   LSB     DAC schematic
DAC binary weight error, worst of            0.038             LSB     DAC schematic
10 samples at typ
==================================  =======  =======  =======  ======  =============

7.4 Runs
--------

Every figure of sections 7.1 to 7.3 and 9 comes from the clean CI run of
4e3952d (``bash .ci/run``, which runs ``signoff run`` on every configuration
in signoff/), except the comparator noise, which the model bench prints in
the same run. The chopper and the sampler are simulated there from their
extractions with the fingers of each device joined, as in their schematics.
The plots of the model come from its nominal run at typ in the clean CI run
of 8801be4 (``make model-plots``), on Magic's per-finger netlists, and were
not redrawn. The crossed corners (``make crossed``) were run once in an
earlier revision of the cells and benches, before the DAC's drivers were
resized, and their tables are in the block notes.

8. Reference Input
==================

The IP holds no reference buffer and no decoupling of its own on VREF. VREF
carries only the charge of the DAC steps, about 1.2 pC for the heaviest
conversion and 12.5 uA on average in interleaved mode at typ, and draws only
leakage between steps. The reference must be fed through the network of the
following table, with C_dec at the VREF pin.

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

The bench benches/reference.sp holds both channels' DACs, with the drawn
sampler and comparator extracted as their load, on one VREF network, and an
ideal-VREF copy of channel A. Channel B converts the code that draws the
most charge and resets 10 ns before A samples; A then converts the same
code. Over R_s of 0.5 to 5 ohm and L_s of 1 to 10 nH with 1 nF, at typ and
slow_cold (``make reference`` at 7e796e8, DAC schematic with its former,
narrower drivers, sampler and comparator extracted; not rerun since the
drivers were resized), channel A's error against the ideal copy stays at or
below 0.0100 LSB at its decision instants and below 0.0001 LSB at its
sampling instant, against a bound of 0.1 LSB; slow_hot and fast_hot at
5 ohm and 10 nH gave 0.0097 and 0.0071 LSB. The maxima are the largest
values swept, not the point of failure. A C_dec of 220 pF with 10 nH
resonates near the 100 MHz step rate and reached 0.110 LSB at slow_cold, so
the 1 nF minimum is the effective capacitance over temperature and bias.
The sweep and the further runs are in VREF, the reference input
(doc/blocks/reference.rst).

9. Power and Area
=================

Power is the analog supply plus the reference in interleaved mode at typ
(1.2 V, 27 C), logic excluded, from the converter bench's supply charge
over ten frames. The area is listed by block.

==================================  ===========  ==================================
Item                                Value        Source
==================================  ===========  ==================================
VDDA plus VREF power, interleaved,  51.6 uW      converter bench, extracted cells
typ (at most 120)
gruvic_chopper, a channel           12435 um2    drawn cell
gruvic_sampler, a channel           5528 um2     drawn cell
gruvic_comparator, a channel        567 um2      drawn cell
gruvic_cdac, a channel              about 2060   MIM area of its half-units, not
                                    um2 of MIM   drawn
gruvic_control, routed block        35759 um2    stock flow, 189.1 x 189.1 um
==================================  ===========  ==================================

The power budget of the plan was 60 uW; the DAC's drivers, sized on the comparator's kickback, raised the power from 45.2 to 51.6 uW. The comparator draws 0.30 pJ a
comparison at typ, and the DAC about 1.1 pJ a conversion from VREF.

10. Drawn Cells
===============

The chopper, the sampler and the comparator of a channel are drawn by
klayout.db scripts from the kit's PCells (layout/), DRC clean, LVS matched
and extracted with capacitance only; both channels of every bench simulate
these extractions. The DAC and the levels above are schematics with
estimated wire loads, and the control logic is the routed block of the
stock flow.

The cells' own rows, from their kind-analog configurations in the same CI
run, are given below.

==================  ==========  ==========  ========================  =====  =========  ========
Cell                Area, um2   DRC, LVS    Own row                   typ    slow_cold  fast_hot
==================  ==========  ==========  ========================  =====  =========  ========
gruvic_chopper      12435       0, match    tracking time constant    34.1   52.5       29.8
                                            into 1.64 pF, ps (at
                                            most 80)
gruvic_sampler      5528        0, match    held error, mV (at most   0.638  0.584      0.821
                                            3)
gruvic_comparator   567         0, match    decision time at 3 mV     0.579  0.976      0.432
                                            with its loads, ns (at
                                            most 3)
==================  ==========  ==========  ========================  =====  =========  ========

The comparator's input pair and latch pairs are common centroids, and the
chopper's four gates and the sampler's two switches are mirror images about
each cell's axis. The pictures show the chopper, the sampler, the
comparator and the routed control logic.

.. image:: plots/gruvic_chopper_layout.png

.. image:: plots/gruvic_sampler_layout.png

.. image:: plots/gruvic_comparator_layout.png

.. image:: plots/gruvic_control_routed.png

11. What Is Not Shown
=====================

The datasheet claims nothing beyond the runs named in it. The following
were not simulated or not shown, and stand as limits of what it says:

* Noise in transient. ngspice's devices are silent in transient, so the
  transistor benches are noiseless. The comparator's input-referred noise in
  the model is a .noise estimate of its integration phase; the latch's
  regeneration noise is left out, so it is a low estimate. kT/C noise
  (0.08 mV at 125 C) is not in the model.
* Channel B's sampling network in the model. The sampling error is fitted
  on channel A's chopper and sampler and used for both channels, so a
  chop-dependent sampling error that differs between the channels is not
  modelled (signoff/pending).
* Timing skew and bandwidth mismatch between the channels beyond what the
  transistor converter and agreement benches contain.
* The DAC, the input resistors and the levels above the drawn cells are
  schematics with estimated wire loads; the drawn cells are extracted with
  capacitance only, so no wire resistance or inductance is included.
* Long-term effects (ageing, hot carriers), electrostatic discharge, latch-up
  and the supplies' noise and ripple.
* The notch as hardware. The control logic outputs each code with its
  channel, chop sign and dither level; the notch of section 5 is the
  model's, and is to be built in the logic later.
* The full scale falls short of the specification's nominal 1.6 Vpp, because
  the top-plate parasitic scales the DAC's steps (signoff/pending,
  full_scale).
