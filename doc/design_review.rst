=======================
Gruvic Design Review
=======================

1. Findings
===========

The Gruvic Architecture was reviewed before design work by reading and hand
calculation (rows D1 to D7), and a second set of cases was raised against it
and the specification later (R1 to R3). The first cut of the whole converter
was then read as at a design review and its benches rerun at single corners
outside CI (V1 to V8). When the converter model showed the dc spur of the
first dither, the changed dither and the model's verification were reviewed
the same way by reading and hand calculation, from the specification and
the changed plan alone (A1 to A6); the change reviewed had a one-sided
16-level dither of 0 to 3.75 LSB with a new 2 LSB capacitor, and the fix of
A1 turned it into the centred dither that was built. Findings that the
project's own verification runs raised later are listed as P1 onward. Each
finding is listed below with its failing case, its severity, the fix taken
and the test or run that covers it. A finding whose covering test is not
built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - dc input 1/4 LSB from a code centre, channel offsets 0 and 3.1 mV:
       channel means differ by about 0.46 LSB, an fs/2 tone near -55 dBFS
     - serious
     - subtractive dither of 0 to 3/4 LSB from a second LFSR
       (x^31 + x^28 + 1), two capacitors on the P side of the DAC, removed
       with the fractional bits
     - dither capacitors in the DAC and their steps in the cdac bench;
       dither LFSR and its output with each code in the logic; dither
       removal in the converter bench's code check; the model bench's
       spur_dc figure, the worst of dc levels 0, 1/8, 1/4 and 3/8 LSB from
       the mid-scale code centre and two near the top of the range, at
       every corner and sample; a spectrum test in which a dithered and an
       undithered record give the expected spur. The dither was later
       widened to -1 to +1.75 LSB (A1).
   * - D2
     - C_P/C_T of 6% gives a clipping level of 1.51 Vpp, 7 LSB of code
       error against the ideal 6.25 mV transfer
     - serious
     - C_P/C_T held at or below 4% at every corner; code error judged after
       a fitted gain and offset; gain error and clipping level printed
     - cdac bench (cdac.cp_ratio_pct, project row), converter bench
       (converter.gain_error_pct, converter.full_scale_vpp); the shortfall
       against 1.6 Vpp stands in signoff/pending as the project row
       full_scale
   * - D3
     - ss, -40 C: the chopper's transmission gates have a dead band near
       0.5 V; a step from -FS to mid-scale misses 3 mV, and the tracking
       time constant moves by 0.7 ns over the swing
     - serious
     - NMOS gates of the chopper bootstrapped while it conducts, small
       PMOS, chopper off in the hold phase so each boost capacitor is
       refreshed
     - sampler bench at every corner (full-scale steps with and without a
       chop reversal, and steps from either full scale to mid-scale); the
       model's sampling error fitted from a 4.9 MHz block simulation of the
       extracted chopper and sampler at every corner and sample
   * - D4
     - a 256-sample ramp plus a 64-sample sine on transistors takes 27 to
       107 CPU minutes on one core
     - serious
     - 32-sample ramp and 32-sample sine at typical, the ramp's levels
       half a step between those of the 32-sample ramp of the agreement
       bench, which runs at every corner; only codes and supply charge
       saved
     - the CI run, whose wall time and CPU time a bench are recorded in the
       README
   * - D5
     - 4/0.5 um input pair at ss, -40 C, 0.6 V common mode has almost no
       overdrive; an offset search on the SR latch can hide a slow decision
     - moderate
     - input common mode 0.7 V; pair sized from a slow_cold operating
       point; bench reads the StrongARM outputs with the latch preset to the
       opposite answer, +3 mV and -3 mV beyond the offset, an unresolved
       trial counted as a failure
     - comparator bench, gruvic.decision and its tests
   * - D6
     - a 1/0.13 um latch adds 6.4 mV of offset, 7.5 mV in all against 6 mV
     - moderate
     - 12/0.25 um pair, latch devices of at least 1.6 um2
     - comparator bench, offset_sigma row at four corners
   * - D7
     - multiplying a clipped code by -1 wraps 0 to 256, which reads as 0,
       and pulls the notch by 2.4 LSB in 1 ms
     - moderate
     - the output chopper mirrors a code by inversion (255 - k)
     - logic (rtl/gruvic_control.sv); converter tests with a missing
       mirror; the logic bench with codes 0, 127, 128 and 255 under both
       chop signs; the model tests of codes beyond both ends
   * - R1
     - each channel's chopper turned on at the edge on which the other
       channel samples; a sign reversal near full scale moves the
       chopper's inner nodes by up to 0.8 V and disturbs the other
       channel's sample by about 1 LSB through the shared source
     - serious
     - CHOP changes in cycle 19 with the chopper off; CHOPEN rises with
       TRACK at the start of cycle 0, 10 ns after the other channel sampled.
       The old schedule was not simulated.
     - converter bench (both channels on transistors at typical) and
       agreement bench at every corner
   * - R2
     - CHOPEN falling and DITHER stepping on the sampling edge put a
       chop-dependent charge into the sample, or, read as the end of cycle
       9, DITHER arrives after the first comparison and the first bit is
       wrong for inputs within 3/4 LSB of mid-scale
     - serious
     - CHOPEN falls and DITHER is applied at the start of cycle 10;
       comparisons in cycles 10 to 17; code registered and DAC reset at the
       start of cycle 18, 10 ns before the other channel samples
     - logic (rtl/gruvic_sar.sv) and the converter bench
   * - R3
     - no bench measures the signal-dependent tracking delay at 4.9 MHz; a
       1 ns variation of the tracking time constant over the swing takes
       SNDR to about 41 dB while the step benches pass
     - serious
     - the model's sampling error is fitted against input level and slope
       from a 4.9 MHz, -1 dBFS simulation of the transistor sampling
       network with both chop signs at every corner
     - model bench: the sampling error of each chop sign fitted against
       level and slope at every corner and sample, and the model's SNDR;
       the converter bench's 4.6875 MHz sine on transistors at typical
       (converter.sine_error_lsb) and the sampler bench's tau_spread_ns
   * - V1
     - the sampler row read the tracked value 0.1 ns before the sampling
       edge; the held value, read 8 ns after it, missed the step by 2.74 to
       3.39 mV at the slow, fast and ff cold corners, nearly linear in the
       input: the gate falls by the input plus a threshold after the switch
       opens, and its feedthrough lands on the top plate
     - serious
     - sampler.settle_error_mv is the held value 8 ns after TRACK falls
       against the chop sign times the source, split into offset, gain and
       residue; the tracked value stays as tracked_error_mv; 7 fF
       cross-coupled cancellation capacitors from each switch gate to the
       other side's top plate
     - sampler bench at the four corners and the eight crossed corners
       (row tracking_settling), and the sampler's own row held_error on the
       extracted cell
   * - V2
     - the boosted gates reach 2.08 to 2.29 V; the sampler's gate pull-down
       cascode saw 1.64 to 1.75 V at the hold edge and its bottom plate
       dipped to -0.35 V at the track edge, and a block document said every
       device stays below VDDA
     - serious
     - 12 um cascode against a 2 um pull-down, with a PMOS keeper that holds
       the cascode source at VDDA while tracking and precharges the gate;
       the document corrected, with the gate-to-channel case of a
       conducting switch explained
     - sampler bench, worst gate-source, gate-drain and drain-source
       voltage over every chopper and sampler device, project row
       device_voltage at every corner
   * - V3
     - each half of a DAC weight was one cap_cmim instance with m=64 down to
       m=1; m copies share one mismatch draw, so the 64-unit half got the
       0.5% sigma of one unit and the weight-6 step error came out about
       0.23 LSB sigma instead of about 0.03 LSB
     - serious
     - every half-unit its own instance in a doubling hierarchy of small
       subcircuits; the buffers and drivers of a weight in one slice with
       its widths as parameters
     - cdac bench under mismatch, 10 samples at typ, project row
       cdac_weight_error (at most 0.25 LSB); the planted DAC fault edits a
       unit-group count of the new form
   * - V4
     - at ff, 1.32 V, -40 C with fast passives the sampler bench found no
       operating point
     - serious
     - supplies ramp from zero and every transient starts with uic
     - sampler bench at the crossed corner ff_cold_fast_rc (``make
       crossed``)
   * - V5
     - after reset, channel B's counter starts at cycle 10, so B runs one
       comparison phase without tracking, which primed it, and its first
       full conversion was marked valid against the documented rule
     - moderate
     - a channel is primed only by a finished conversion that tracked
       since reset or wake-up
     - Icarus reset test (logic.early_valid_codes, project row
       logic_first_valid) and the planted fault
       logic_untracked_prime.patch, which restores the old rule
   * - V6
     - the converter and agreement decks ran at reltol 1e-3, the other
       benches at 1e-4; on the 32-sample ramp at typ one code of 32 moved
       by one LSB between 1e-3 and 1e-4
     - moderate
     - both decks run at reltol 1e-4 with trapezoidal integration, which
       gave the same 32 codes as Gear at 1e-4 and at 1e-5, in 60% of the
       time of Gear at 1e-4; abstol 1e-10 and vntol 1e-5 were added once
       the settings were judged on the decision voltages
     - agreement deck at typ run once outside CI at Gear 1e-3, Gear 1e-4,
       Gear 1e-5 and trapezoidal 1e-4, codes compared one by one; the
       settings study (make settings), every decision voltage of the ramp
       at typ and slow_cold against Gear at 1e-5 (doc/failures.rst,
       section 2); the deck at all four corners in CI
   * - V7
     - the sampler bench's R_in was 4 x 27.3 um of rsil where the channel
       has 2 x 13 um, and it left out the shared input wire and the other
       channel on the shared input
     - moderate
     - the sampler bench drives gruvic_adc from 25 ohm a side, with the
       channel's wire loads, the 30 fF shared input and channel B holding
       on the same input
     - sampler bench at every corner
   * - V8
     - on a clean clone ``make converter`` stopped with Error 1 after the
       simulation, because ``signoff sim`` exits non-zero for the unmet
       full_scale row, so the plot was never drawn
     - moderate
     - the main job prints the figures and draws the plot whatever a row
       says, and fails only when the run gives no figures
     - ``make converter`` on a clean clone with an empty HOME
   * - A1
     - a dither that only adds, 0 to 3.75 LSB, on a full scale of
       1.506 Vpp (C_T grown to 130.75 units): the -1 dBFS peak plus the
       dither reaches 124.95 code LSB and leaves 18 mV, 3 sigma of the
       specification's offset, before a channel clips
     - moderate
     - the coarse dither is centred and takes no new capacitance: each
       side's former dummy unit becomes a 1 LSB dither step, raised by
       DITHER2 on the P side and DITHER3 on the N side, so the dither spans
       -1 to +1.75 LSB and C_T stays at 128.75 units
     - cdac bench (dither2_lsb, dither3_lsb, cp_ratio_pct unchanged); the
       model's dc records near the top of the range at every corner and
       mismatch sample
   * - A2
     - dc input at +125 code LSB with channel offsets of +9 mV and 0: one
       channel clips with the one-sided dither and the other does not, an
       fs/2 spur of -55.8 dBFS; the model's dc levels of +/-121.5 LSB stop
       short of it and repeat each other under the chopper
     - serious
     - centred dither (A1); the two dc records near the end of the range
       are both taken at the top, at 121.5 and 124.25 code LSB, where the
       dither and a 1.5 LSB offset still keep clear of clipping
     - model bench, spur_dc_below_fs_db over both records at every corner
       and sample
   * - A3
     - the model's sampling error is fitted on channel A's network and used
       for both channels, so a chop-dependent sampling error that differs
       between the channels, which the notch cannot remove, is not modelled
     - moderate
     - not fixed: simulating channel B's network in every model run adds
       about a minute of CPU a run, and it was left out while the CI run
       was over its budget; listed in signoff/pending
     - not covered (signoff/pending, model_sampling_channel_b)
   * - A4
     - the CPU budget of the plan does not close once the model runs 20
       times with its block simulations and the agreement bench adds
       its own
     - moderate
     - converter record of 32 ramp samples instead of 64, comparator bench
       with the DAC's reset-state load in place of the cell; the total is
       measured in the clean CI run (254 CPU minutes, still over)
     - the CI run's CPU table in the README; the clean run of 8dcf3e8
       held to 2 cores took 52 of the plan's 80 minutes
   * - A5
     - the sign of the dither removal on a mirrored code and the word
       width of the corrected output were not stated; with the wrong sign
       every mirrored code carries q/2 of error, and an unsigned 8.4 word
       would wrap near the ends
     - minor
     - the dither level is taken out as code - c q/4 with c = -1 for a
       mirrored code; the corrected output is a 12-bit word of four
       fractional bits that saturates at 0 and 4095
     - converter tests (dither levels of every sign under both chop signs,
       a coarse dither of the wrong sign failing the code check); model
       test of the corrected output beyond full scale
   * - A6
     - the logic bench took its expected dither from the package that the
       logic also uses, so a wrong four-step LFSR update would pass
     - minor
     - the logic bench steps both sequences bit by bit from their
       recurrences and checks every start against them, and checks the
       spread of the twelve dither levels
     - logic bench (logic.failures); a reversed bit order of the update
       was tried once by hand and gave failures
   * - P1
     - on the 32-sample ramp the differential top-plate voltage moved up to
       6.7 mV towards zero between the rising CCLK edge and the latch's
       resolution, so decisions with residues of 3 mV went either way with
       the simulator setting: the comparator's common-mode kick reached the
       top plates through bottom plates held at VREF by a driver PMOS of
       about 1 kohm and at VSSA by an NMOS of 0.7 kohm, and the sides hold
       different sets of plates at VREF
     - serious
     - driver PMOS six times the NMOS width (equal on-resistance at typ),
       weight 6 held by about 80 ohm, PMOS drivers in fingers of at most
       8 um
     - hand runs of the first 600 ns of the agreement ramp at typ,
       slow_cold and fast_hot (largest move 0.63, 0.95 and 1.6 mV); the
       settings study (make settings) at typ and slow_cold
   * - P2
     - R_s 0 ohm, R_dec 0.01 ohm: L_s-C_dec ringing built up over
       successive conversions past 0.1 LSB at the decision instants
     - moderate
     - R_s minimum 0.5 ohm in both network tables
     - reference sweep from 0.5 ohm; build-up in no bench
