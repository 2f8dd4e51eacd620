======================
Gruvic Design Failures
======================

1. Failures and Fixes
=====================

Each design failure met during the work is listed below with its cause and
its fix. Figures are from the schematic unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - failure
     - cause
     - fix
   * - The control logic's outputs stayed at zero in ngspice.
     - vlnggen maps each vector onto the node list most significant bit
       first, and the first bench listed the bits least significant first,
       so reset was held by the mode pin.
     - The bench lists every vector most significant bit first.
   * - Bits above 31 of a 53-bit output vector came out wrong.
     - vlnggen's shim shifts an int to pick each bit.
     - The logic is packed into three vectors of 20 bits.
   * - The code vector came out ahead of the channel vectors.
     - vlnggen orders the vectors by Verilator's storage width (8, 16, 32 or
       64 bits) before it maps them, not as declared.
     - Every output vector is 20 bits wide, and the Makefile stops the build
       unless the generated order is pins_a, pins_b, pins_code.
   * - d_cosim refused the instance with three output lists.
     - d_cosim takes one input list, one output list and one inout list.
     - The three vectors share one output list.
   * - The whole converter found no operating point; gmin and source
       stepping failed and the transient fallback took minutes.
     - The top plates, boost capacitors and latches have no dc path or
       several stable states.
     - The bench ramps VDDA and VREF from zero in 10 ns and starts the
       transient with uic, so every node starts at 0 V as at power-up.
   * - The whole converter took about 11 CPU minutes for each microsecond
       simulated.
     - ngspice cuts trtol from 7 to 1 around XSPICE devices, and reltol of
       1e-4 doubled the Newton iterations.
     - The converter decks set xtrtol=7 and reltol=1e-3. The bridges' edges
       are breakpoints, so the time steps around them stay short.
   * - ``{vref}`` in a .control block stopped the DAC bench with "RHS
       invalid".
     - Parameters are not substituted inside .control.
     - The reference energy is integrated from v(vref) and the supply
       current.
   * - Intermediate .meas results were read as figures.
     - Every 'name = value' line of a run is read.
     - Intermediate measures print to /dev/null.
   * - C_P/C_T measured 4.55% at typical with the comparator clock held high.
     - The comparator's input pair in triode shows its whole gate
       capacitance. In the channel the comparator is in reset while the DAC
       settles and while the input is sampled.
     - The DAC bench holds the comparator clock low, as the channel does
       while the DAC settles.
   * - Comparator energy was 0.35 pJ a comparison against 0.25 pJ planned.
     - About 0.21 pJ is the StrongARM core, whose pair and latch areas the
       offset budget fixes.
     - The clock buffer, tail and reset switches were narrowed (0.31 pJ). The
       rest is left against the power row, which has margin.
   * - The channel resistor measured 57 ohm instead of about 50 ohm.
     - The rsil end resistance was left out of the hand estimate.
     - Length reduced to match 50 ohm in simulation.
   * - The whole-converter record of 12.4 us did not finish in 60 minutes
       on one core at typical.
     - About 4 to 5 CPU minutes a simulated microsecond for two channels of
       PSP devices, even with the settings above.
     - The record is cut into four segments (two halves of the ramp, the
       sine, the mode change), each started from reset, which run side by
       side and are judged as one record.
   * - At slow_cold the comparator bench's operating point did not converge,
       and ngspice's transient fallback took about a minute a trial.
     - The kit's rsil resistors (r3_cmc) keep gmin and source stepping from
       converging; with ideal resistors in their place the operating point
       took 4 s.
     - Each trial starts from zero with uic, with the supplies ramped up in
       0.5 ns.
   * - After that change every comparator trial answered the same way.
     - The sampler's boost capacitors charge from empty with a time constant
       near 6 ns, and the bench held TRACK low for only 1.7 ns after
       power-up, so the switches never closed.
     - TRACK is held low for 40 ns after power-up. In the converter the first
       conversion of each channel after reset is flagged invalid and the
       first hold phase lasts over 100 ns.
   * - The sampler bench's settling error read 1600 mV.
     - ngspice's compose ... values 0.8 -0.8 reads the pair as one
       expression, 0.8 - 0.8.
     - Negative targets are written in parentheses.
   * - The sampler's tracking time constant varied by 0.082 ns over the
       swing at slow_cold and 0.063 ns at slow_hot, against 0.05 ns.
     - Body effect and too little boost in the chopper.
     - Chopper NMOS widened from 20 to 44 um and the boost capacitors
       enlarged (sampler 300 to 600 fF, chopper 490 fF to 1.18 pF).
   * - Each converter segment ran its transient twice, and the second run's
       measures failed.
     - .meas lines in the netlist that read the supply charge with find ... at
       made ngspice run the whole transient again after the .control block.
       Appending a second .param line for skip and stop was suspected first,
       and replacing it did not help.
     - The power is measured with meas commands inside the .control block,
       after the run.
   * - The first converter segments ran without the control logic, and no
       check noticed.
     - The rig's $ROOT was filled in only in the top deck, so d_cosim could
       not load the library and ngspice went on.
     - The runner reads in every project include and fills in $ROOT
       throughout, and a run whose log says a library failed to load fails.
   * - Supply power read 0.01 uW.
     - The charge integrators were 1 F, so a few microseconds of supply
       current moved them by about 1e-10 V, below the solver's tolerance.
     - The integrators are 1 nF.
   * - The 32-sample ramp gave 31 conversions once channel B's first
       conversion after reset was no longer marked valid.
     - The ramp window began 200 ns after power-up, where B's first
       tracked conversion used to supply the first code.
     - The ramp and every later part of the converter record start one
       frame later, and the record's segments overlap by 400 ns.
   * - The extracted chopper tracked 25 to 40% slower than its schematic.
     - The schematic's main NMOS was one 44 um finger, while eight fingers
       of 5.5 um were drawn, and the model makes narrow fingers weaker
       (24.9 against 19.5 ohm at slow_cold).
     - The schematic states ng=8 with the drawn junction areas. The rest of
       the gap (51.6 against 58.8 ps at slow_cold) is the wiring.
   * - The chopper bench found no operating point at slow_cold once the
       wire-load capacitors were gone from the chopper's schematic.
     - The boosted gate nodes have no dc path.
     - VDDA ramps from zero in 10 ns and the transient starts with uic.
   * - The first failed chopper bench run printed zeros as figures.
     - The lag arithmetic ran on no data.
     - A guard sets every figure to 1e6 when the lags are lost.
   * - The first chopper layout had DRC errors M1.d and V2.a.
     - Short 0.25 um NMOS strips with a single via fell under the minimum
       Metal1 area, and two stubs of one net put overlapping Via2 cuts on
       one track.
     - Metal1 is padded at single vias, and a stub next to one of its own
       net joins that via on Metal2.
   * - In the drawn chopper, the far end of the off NMOS in each inner gate
       column lay 20.7 um from the nearest substrate tie, over the 20 um of
       the kit's latch-up rule LU.b, and the sign-off DRC passed the cell.
     - Each column had one substrate tie, beside its main NMOS, 21 um from
       the off NMOS. The kit's deck flags an N+Activ shape only when no part of
       it lies within 20 um of a tie, and the near end of the off NMOS did.
     - A second tie in every column, under the off NMOS's grounded source
       strip.
   * - The first comparator layout had a nominal offset of -14.2 mV at typ,
       extracted.
     - Each net ran on one track across the whole cell, so the clock and
       supply tracks sat beside one side of each pair only.
     - Mirrored tracks, the pairs in the order A B B A B A A B, and ties
       between the ground shields. The nominal offset is then 0.66 mV.
   * - The first comparator layout had DRC errors pSD.b, M2.d, M3.d and
       M1.b.
     - pSD spacing between PMOS, short tracks under the minimum metal
       area, and Metal1 notches at the dummy gate ties.
     - One pSD region a PMOS row, minimum track lengths, and solid tie pads.
   * - The comparator bench with an XSPICE search register cost 36 to 42 s
       a run.
     - Any XSPICE device makes ngspice force trtol to 1, and
       ``.option trtol=7`` does not override it.
     - The bench's search register is analog, a switch and a capacitor a
       bit.
   * - The first one-transient comparator bench failed its measures.
     - v(vdda) was not saved.
     - The probe was added, and every measure is guarded.
   * - The first drawn comparator decided in 2.50 ns at slow_cold
       (worst of 30 samples) against 0.95 ns on the schematic, and its
       energy doubled.
     - Long shared tracks, spines and bottom ties put about 25 fF on each
       regeneration node.
     - The comparator was redrawn in columns (PMOS over NMOS, one gate
       between), with one track pair for sap and san and short Metal1
       joins: 9.1 fF on each, 567 um2 instead of 3222 um2, and 1.07 ns.
   * - The redrawn comparator's right half was not a geometric mirror of
       its left, and sap carried 9.06 fF against 8.56 fF on san.
     - The right half was drawn from its own net names, which differ from
       the left's at the crossovers.
     - The right half is drawn from the left half's list, mirrored.
   * - A layout fault that made the comparator script stop was not counted
       as caught.
     - A fault whose build fails is not a catch, and the script's own
       check for taps on both halves stopped it.
     - The planted slip wires the output inverters' gates to the wrong
       track, which builds and which LVS catches.
   * - On the 32-sample ramp at typ (schematic), one code of 32 moved by one
       LSB, 181 to 182, between reltol 1e-3 and 1e-4.
     - At 1e-3 the Gear integration left an error of a few tenths of an LSB
       in that sample, which lay about 0.2 LSB from a code edge.
     - The converter and agreement decks run at reltol 1e-4 with
       trapezoidal integration. On the ramp at typ with the drawn chopper
       and comparator, trapezoidal at 1e-4, Gear at 1e-4 and Gear at 1e-5
       gave the same 32 codes, and trapezoidal took 123 s of CPU for 1 us
       against 200 s for Gear at 1e-4 and 143 s for Gear at 1e-3.
   * - The held value of a full-scale step missed by 3.03 mV at typ
       (schematic), nearly linear in the input.
     - The switch gate falls by the input plus a threshold after the switch
       opens, and its feedthrough lands on the top plate.
     - 7 fF cap_cmim from each switch gate to the other side's top plate
       cancel the feedthrough differentially.
   * - The sampler's gate pull-down cascode saw 1.64 to 1.75 V drain to
       source at the hold edge.
     - A strong pull-down put the whole boosted gate across the cascode.
     - A 12 um cascode against a weak 2 um pull-down, with a PMOS keeper
       that holds the cascode source at VDDA while tracking.
   * - The boost capacitor's bottom plate dipped to -0.35 V at the track
       edge.
     - The boost charge was shared into the gate while the bottom plate
       floated.
     - The keeper precharges the gate.
   * - A delayed ``late`` signal made with long-channel gates was kicked
       to 1.61 V.
     - The weakly driven node coupled to the switching nets.
     - Reverted to the short-channel sequencer.
   * - The first drawn sampler had a 5 mV offset.
     - The track order was not mirrored, and the P boost top plate put
       8 fF on TOPN.
     - Mirrored routing, which brings the offset to 0.4 mV.
   * - The first sampler layout broke NBL.a, M1 to M4 minimum area, the
       grid, M3.b, and left the substrate untied.
     - The kit's ntap1 draws nBuLay; short pads; off-grid join points;
       0.6 um tracks at 0.8 um pitch; tap vias left as Metal2 islands.
     - A hand-drawn n-tap, padded vias, points rounded to the grid, 0.5 um
       tracks, and tap drops that start at the via.
   * - The cancellation capacitors placed below the output tracks made
       C_P/C_T worse (4.41 and 4.77%).
     - Their plates coupled to the top-plate tracks.
     - Reverted.
   * - With the drawn sampler, C_P/C_T rose to 4.32% at typ and 4.59% at
       fast_hot against 4%.
     - The 7 fF cancellation capacitors and about 11 fF of top-plate
       wiring a side replaced the schematic's 1 fF stub.
     - The switch went from 10 um in one finger to 8 um in two fingers
       sharing one drain, the cancellation capacitors shrank to 5.6 fF,
       and each output leaves its drain by a via stack with its
       cancellation capacitor directly above: 2.0 fF of top-plate wiring,
       3.38% at typ and 3.64% at fast_hot.
   * - The first two-finger switch left its gates unconnected, and LVS
       failed.
     - The total width was used as the finger height.
     - The finger height is the width over two.
   * - The poly bar joining the two fingers gave DRC Gat.b notches.
     - It was thinner than the contact's poly pad.
     - The bar is 0.36 um tall.
   * - Gates crossing the sampler on Metal3 channel tracks carried about
       29 fF each, and ON coupled 5.4 fF into gate_p but 0.3 fF into
       gate_n, a held offset of 0.3 to 0.55 mV.
     - The tracks ran beside ON and LATE.
     - The gates cross on nested Metal5 loops above the gate channel:
       23 fF each and an offset near 0.1 mV.
   * - With the sampler's gate discharge carried over, the chopper's
       cascode still saw 1.68 V drain to source at slow_cold (1.63 V with a
       0.5 um pull-down).
     - The cascode source falls by a threshold within 50 ps of the
       pull-down turning on, while the 1.18 pF boost capacitor still holds
       the gate at 2.13 V.
     - Two 6 um cascodes in series, the upper one gated by the boost
       capacitor's top plate, which split the boosted gate voltage: 1.19 to
       1.30 V.
   * - The sampler bench stopped with an ngspice error once the drawn
       chopper was simulated.
     - The extracted chopper's inner nets were named xswitch_pp_gate where
       the hierarchical schematic had xswitch_pp.gate.
     - The chopper's schematic is one flat subcircuit, so both netlists
       share the names.
   * - The 32-sample ramp at typ gave a gain error of 6.05% and a code error
       of 1.13 LSB on an intermediate netlist (the first cut's sampler
       schematic with the drawn chopper and comparator).
     - Not traced. That sampler still had the feedthrough error of V1 in
       the design review.
     - With the mended, drawn sampler the same ramp gives 4.88% and
       0.69 LSB, with the hierarchical and the flat chopper alike (same 32
       codes).
   * - Every decision trial of the comparator bench at slow_cold and
       slow_hot was unresolved after the sampler's second pass.
     - The sampler's gate rises 2.3 ns and falls 1.3 ns after TRACK at
       slow_cold, so with TRACK from 0.2 to 3.9 ns into each 10 ns cycle it
       still conducted when CLK rose at 5 ns, and the held value lagged the
       -100 mV preset by about 4 mV, more than the 3 mV overdrive.
     - TRACK rises 2 ns before each cycle and falls 2.5 ns into it, and the
       presets are -30 and +30 mV. The sampler is then on for about 3.5 ns
       and off before CLK. In the converter the sampler tracks for 90 ns and
       the first comparison comes 15 ns after TRACK falls, so the product
       is not affected.
   * - The converter's clipping level stays below the specification's
       1.6 Vpp (project row full_scale).
     - Top-plate sampling with the 0.8 V reference scales every DAC step by
       C_sw/(C_sw + C_fixed + C_P), where C_sw is the switched array, C_fixed
       the fine dither capacitors (the former dummy half-units are now the
       coarse dither steps), and C_P the top-plate parasitic. 1.6 Vpp needs C_fixed and C_P both zero.
     - Attempts so far, each a converter record at typ: the first cut with
       the 2 x 2 um half-unit and schematic cells, C_P/C_T 3.1%, gave
       1.547 Vpp; the drawn sampler of the first pass raised C_P/C_T to
       4.3% (DAC bench, not run in the converter); the sampler's second
       pass, with its outputs leaving by via stacks and a narrower switch,
       brought C_P/C_T to 3.38%, and the record with every drawn cell
       extracted gave 1.541 Vpp. The row stays in signoff/pending with its
       best figure.
   * - In the converter model at typ, one of five mismatch samples gave an
       fs/2 spur of -57.7 dBFS for a dc input 3/8 LSB above the mid-scale
       code centre (model bench, spur_dc), against -60 dBFS.
     - The binary weights' mismatch (about 0.05 LSB) leaves the codes next
       to the major transitions about 0.1 LSB wide or narrow, differently in
       each channel. The chopped levels +x + o and -x + o of each channel
       then meet different code widths, and the dither of 0 to 3/4 LSB,
       within one code, does not average them, so the channel means stay up
       to 0.24 LSB apart after calibration. With ideal weights the same
       sample gave -91 to -103 dBFS; a comparator noise of 0.8 mV, the
       plan's budget, instead of the 0.2 mV estimate, gave -60.5 dBFS.
     - Tried in the model on the same block parameters: eight levels over
       1.75 LSB gave -60.5 dBFS, sixteen over 3.75 LSB -63.9 dBFS. The
       sixteen levels with a new 2 LSB capacitor raised C_P/C_T to 4.94%
       (DAC bench at typ) against the 4% row, and the review of the change
       found its one-sided range short at the top (design review A1, A2).
       Built: each side's former dummy unit is a 1 LSB dither step, raised
       by DITHER2 on the P side and DITHER3 on the N side, so the dither is
       centred, -1 to +1.75 LSB, with no capacitance added (C_P/C_T 3.38%
       at typ as before). The model bench at typ then gave -66.7 to
       -76.4 dBFS over five samples (``signoff sim signoff/gruvic.toml model
       --corner typ`` at 34d3b7e, with the earlier dc levels near the ends
       of the range).
   * - The clean CI run took more CPU time than the plan's budget (150
       CPU minutes before the model, 200 with it).
     - Every bench simulates the extracted chopper, sampler and comparator
       (the chopper's wide switches extract as one device a finger), the
       agreement bench adds its block simulations at every corner, and the
       model bench runs its block simulations in each of its 20 runs. A
       run's CPU time also grows by up to 45% with eight runs side by side
       against two.
     - The comparator bench holds the DAC's reset-state load in place of
       the whole DAC (216 to 104 MOS devices, about 16 s a sample against
       35 s), and the converter record's ramp is 32 samples between the
       agreement ramp's levels instead of 64. The figure of the clean run
       is in the README; while it is over, the item stands in
       signoff/pending.
   * - The run of .ci/run held to 2 cores stopped after 117 minutes with
       SIGNOFF FAIL: the agreement run at typ gave no value.
     - On 2 cores the agreement run shared the cores with the converter
       record's three segments and passed the bench's 30-minute time-out.
     - The agreement bench's time-out is 60 minutes. Not run again on 2
       cores within the session.
   * - The first build of the converter model gave code 0 for every
       conversion of a dc input at mid-scale.
     - Each channel module read its parameters in an initial block of its
       own, and the top's initial block, which runs the record, came first,
       so the channels converted with zero weights and offsets.
     - The top calls each channel's setup function before the first
       conversion; the model's tests check codes of known inputs.

   * - The model bench's block simulations took about 2.5 CPU minutes of
       every one of its 20 runs, most of it in the offset and sampling
       decks.
     - Both decks simulated the whole DAC cell (120 buffer and driver
       transistors a channel, 257 units a side), which holds its reset
       state through both.
     - Both hold the DAC's reset-state load of the comparator testbench
       (benches/dac_reset_load.spice). Side by side at typ, sample 1: the
       offset deck 26 s against 69 s, the sampling deck 51 s against 89 s,
       offsets within one search step and sampling fits within 0.055 mV
       rms (Converter model parameters from blocks, section 5).
   * - The agreement ramp at typ took 23 CPU minutes run alone
       (``signoff sim signoff/gruvic.toml agreement --corner typ``), twice
       the plan's share of about 11 minutes a corner.
     - 85% of the time is the evaluation of the PSP devices (ngspice's
       rusage over the first 600 ns: 24136 iterations for 5470 accepted
       and 1387 rejected steps), and every rejected step is one of
       truncation error. The extracted chopper's main switches and
       cascodes come out as one device a finger (eight and four), 48 MOS
       devices a chopper more than its schematic; the same 600 ns with
       the schematic chopper in place of the extracted one took 20% less
       time at the same iteration count.
     - Tried on the first 600 ns, side by side, each a copy of the run
       deck: the KLU solver was slower than Sparse 1.3 (stopped after
       7 minutes against 4.4 for 700 ns); itl4 of 25 and 50 gave the same
       iterations and steps; abstol 1e-10 with vntol 1e-5 was 3% faster;
       the DAC's units grouped by weight, 6% faster (a diagnosis only: the
       units are single instances for their mismatch). chgtol 1e-13 with
       abstol 1e-10 and vntol 1e-5 took 40% fewer iterations and ran the
       whole ramp in 858 s, but moved the 21st code from 159 to 158, so it
       is not taken, by the rule above that a code moved by a looser
       setting keeps the tighter one; chgtol 1e-13 alone stopped with
       "timestep too small" 6.9 ns into the run. The fingers are the
       design's and the extraction is signoff's, so the agreement and
       converter decks keep their settings, and the CPU budget stands in
       signoff/pending.
   * - The clean CI run of 8801be4 held to 2 cores took 166 minutes of
       wall time (321 CPU minutes), against CI's 120 minutes; a run held
       to the other 6 cores at the same time took 69 minutes (334 CPU
       minutes). Both passed.
     - The CPU time is over the plan's 200 minutes. The machine also ran
       slower than for the run of 7181b96: unchanged benches took 1.25 to
       1.7 times as long.
     - The converter record's and the agreement bench's time-outs are 90
       minutes, so that a run shared with the record's three segments on
       2 cores ends; the agreement ramp at typ took 50 minutes of wall
       time there. The item stands in signoff/pending with these figures.
   * - The model bench's 20 runs took about 40 CPU minutes, most of it in
       the block simulations of each run.
     - The decks spend their time at the switching edges of the sampler,
       the comparator and the DAC drivers, not between them.
     - Tried on the run folders of the model bench, each deck against its
       committed form, and not taken: the sampling deck with 10 ns instead
       of 20 ns of hold a conversion took 50.3 s of CPU against 47.7 s at
       typ, sample 1, and its fit for the straight sign moved by 0.053 mV
       rms over the sine; the DAC step deck with its controls 14 ns apart
       instead of 20 ns took 21.4 s against 28.0 s at typ, sample 1, but
       24.8 s against 26.3 s at slow_cold, where the weights moved by up to
       0.005 LSB (weight 4 of channel A, 15.5153 to 15.5202 LSB) because the
       steps had not settled. The sampling deck is at its floor of 12
       instants a sign, and the offset deck's nine steps resolve 0.08 mV.
       The bench is unchanged.
   * - With the MODE segment of the converter record cut from 3.1 us to
       2.0 us, the record stopped with "segment mode: Error" at typ.
     - Every segment measured the supply charge from 1 us to 3 us, and the
       shorter segment ends before 3 us.
     - Only a segment that reaches 3 us measures and prints the power;
       the record takes the power from its ramp segment as before.
   * - In the settings study of section 2, the comparator's decision went
       against the sign of the held residue at 10 of 224 decisions of the
       reference run at typ and at 12 of 224 at slow_cold (the first seven
       decisions of each conversion, where the DAC step after the decision
       shows it), every one with a residue within 3.3 mV (0.53 LSB) of zero
       and most at the seventh decision.
     - The differential top-plate voltage swings by a median of 7.6 mV in
       the first nanosecond after CCLK rises (largest 47 mV), and on a
       residue of 3.07 mV it rings through zero twice before the latch
       resolves (typ, channel A, last decision of the conversion sampled
       at 2326 ns, reference run). Hand runs of the first 600 ns with more
       nodes probed traced it to the DAC, not to the comparator alone: the
       input pair's gate charge pulls both top plates down by 10 to 30 mV in
       common mode, every bottom plate follows through its capacitor, and a
       plate held at VREF by its driver PMOS (about 1 kohm on weight 6) gave
       way 2.5 times as far as one held at VSSA by the NMOS. The sides hold
       different sets of plates at VREF, so about a fifth of the common-mode
       kick turned differential, with the sign of the code's state. The
       comparator on the DAC's reset-state load, where both sides are held
       alike, showed no such swing, and ideal VDDA and VREF sources changed
       nothing.
     - The drivers are sized on the kick: PMOS six times the NMOS width,
       which matches their on-resistances at typ, weight 6 at 48/8 um (about
       80 ohm), the lower weights scaled with their load (gruvic_cdac
       block note, section 4). The largest move towards zero
       before the latch resolves, for residues within 20 mV, fell from
       6.7, 6.6 and 2.7 mV to 0.63, 0.95 and 1.6 mV at typ, slow_cold and
       fast_hot (first 600 ns of the ramp). A first try at 5:1 with a
       single 30 um finger on weight 6 gave 3.4 mV at slow_cold, because the
       kit's model gives a single finger that wide far more resistance than
       the width scales to (294 against 131 ohm as three fingers); the PMOS
       drivers are fingers of at most 8 um.
   * - Magic extracts the chopper's eight-finger switches as one device a
       finger, 150 MOS devices against 98 in its schematic, and the
       whole-converter runs spent their time in device evaluation.
     - One PSP instance is evaluated for each finger.
     - The chopper and the sampler are simulated from Magic's netlist
       with the fingers of each device joined (gruvic/fingers.py, 98 and
       38 devices, the schematic's counts), which their configurations
       name and signoff checks against the schematic. The first 600 ns of
       the agreement ramp at typ, the two netlists side by side, took
       188.8 s of CPU against 214.8 s (12% less) for 24316 against 24136
       iterations, and the whole ramp at typ with the decks' present
       setting took 1262.8 s against 1464.5 s (14% less), each run on a
       core of its own beside a CI run held to two other cores.
   * - With the joined-finger netlists the sampler bench's held error
       rose from 0.23, 0.33, 0.32 and 0.15 mV to 0.60, 0.68, 0.66 and
       0.53 mV at typ, slow_cold, slow_hot and fast_hot, and the sampler
       cell's own row from 0.25 to 0.60 mV at typ (clean CI run of 005011e
       held to 6 cores, against that of 8801be4).
     - The held error's gain term grew from 0.019% to 0.064% at typ, while
       its offset stayed at -0.09 mV, so the signal-dependent charge of
       the two-finger main switch is no longer cancelled as well by the
       5.6 fF cross-coupled capacitors, which were sized on Magic's
       single-finger devices. The joined device is the schematic's
       (w = 8 um, ng = 2, the same junction areas) and the wiring is
       Magic's in both netlists, so the change lies in the model's charge
       of one two-finger device against two single-finger devices.
     - Not mended in this work: every row holds with at least 2.3 mV to
       spare against 3 mV. Sizing the cancellation capacitors again on the
       joined netlist is the next step for the sampler.
   * - The clean CI run of 005011e held to 2 cores took 152 minutes of
       wall time (289 CPU minutes) against the plan's 80 minutes; a run
       held to the other 6 cores, sharing the machine for the first 50
       minutes, took 57 minutes (274 CPU minutes). Both passed.
     - The whole-converter transients still hold about half of the CPU
       time, and the one setting that would cut them by 38% (chgtol) moves
       decisions that the comparator's kickback leaves undecided. The
       machine ran about 1.5 times slower than the plan's fast machine
       (comparator 19.9 s a sample against 13.2 s).
     - Joined fingers, abstol and vntol, and the shorter MODE segment took
       10% off the CPU time of 8801be4 (321 minutes). The item stands in
       signoff/pending with these figures.
   * - In the clean CI run of 6bd6b9f the comparator bench stopped at
       slow_hot, sample 21, with "Timestep too small" 89.75 ns into the
       run (node ``xdut.sap``), so decision_time and offset_sigma had no
       value there and the run ended SIGNOFF FAIL.
     - The bench's maximum step had been raised from 100 to 200 ps to save
       time. On that sample one search step sat near the comparator's
       metastable point, and Newton failed in the regeneration.
     - The maximum step is 100 ps again, which ran that sample (offset
       1.64 mV) and all 30 samples at slow_hot and slow_cold. The rest of
       the bench's changes stay.
   * - The DAC's reset-state load (benches/dac_reset_load.spice), which
       stands in for the DAC in the comparator bench and in the model's
       offset and sampling decks, still holds the former drivers: 7.5 um
       PMOS and 1.95 um NMOS for weights 6 to 3 against 90 and 15 um now.
     - The DAC's drivers were resized for the kickback (section 1 above)
       and the stand-in was not changed with them.
     - Not mended in this work: the comparator bench and the model's
       sampling deck see a weaker bottom-plate hold than the DAC now has, so
       their sampling path is a little slower than the channel's. Listed in
       signoff/pending.
   * - With the DAC's drivers resized, the sampler bench's held error at
       fast_hot rose from 0.53 to 0.77 mV (clean CI runs of 005011e and
       6bd6b9f), its gain term from 0.064% to 0.085%.
     - Not traced. Hand runs of the new deck at fast_hot gave 0.75 mV with
       Gear at reltol 1e-4, 0.77 mV with the bench's new trapezoidal
       setting and 0.78 mV with Gear at reltol 1e-5, so the rise comes with
       the drivers, not with the setting. The stiffer bottom plates change
       how the switch's charge divides at the sampling edge.
     - Not mended in this work: the row holds with 2.2 mV to spare. The
       cancellation capacitors are to be sized again on the joined netlist
       and the present DAC.
   * - The sampler bench's trapezoidal setting was first compared with Gear
       at typ and at a slow_cold copy of the deck whose body kept the
       typical supply parameters, a slip in building the copy.
     - The copy was made by replacing the deck's header only, and signoff
       also writes the corner's supply parameters further down the deck.
     - The comparison was repeated on the CI run's own fast_hot deck with
       only its option line changed (numbers above); the deck's comment
       names typ and fast_hot.
   * - The clean CI run of 6bd6b9f held to 2 cores took 118 minutes of
       wall time (226 CPU minutes) for signoff/gruvic.toml alone, about
       121 minutes with the configurations it did not reach, against the
       plan's 80 minutes; a run of 2e9e4a4 held to the other 6 cores took
       55 minutes (241 CPU minutes), both sharing the machine with other
       simulations.
     - The whole-converter transients still hold more than half of the CPU
       time. The one setting that cut them by a third, chgtol 1e-13, stopped
       on a time step too small at typ once the kickback was mended, and
       chgtol 5e-14 saves 25%.
     - The DAC's drivers, chgtol 5e-14 and the shortened comparator, cdac,
       chopper cell and sampler benches took 22% off the CPU time of
       005011e. The model bench's block decks, about 30% less in hand runs,
       wait on the branch model-block-decks for a CI run. The item stood
       in signoff/pending with these figures. The clean run of 8dcf3e8
       held to 2 cores, on a later machine otherwise idle, took 52 minutes
       (101 CPU minutes, comparator 9.2 s a sample against 20.7 s) with the
       same benches, inside the 80 minutes, and the item left
       signoff/pending; no bench was changed for it.

2. Simulator Settings of the Whole-Converter Decks
==================================================

The agreement and converter decks run one setting, chosen by the study
``make settings``. It runs the agreement bench's 32-sample ramp at typ and
slow_cold with a reference setting, Gear integration at reltol 1e-5, and
with each candidate, side by side. Each run's differential top-plate voltage
of each channel is read at the start of every rising CCLK edge at the
comparator (10% of VDDD), before the comparator's kickback moves it. For
each of the 32 ramp conversions the voltages are compared up to the first
decision that the two runs take differently, which shows in the direction
of the DAC step after it, or for the last decision in the code. A setting
passes when every compared voltage lies within 0.05 LSB (0.31 mV) of the
reference and each code that differs has, at that decision, a reference
voltage within 0.31 mV of zero. A candidate whose run stops is rejected.
Every run leaves out the deck's interp option, which only thins what is
written.

The first study ran on the decks and netlists of commit 005011e, with the
drawn chopper and sampler from their joined-finger netlists. The comparison
was rerun on the same run folders with ``python3 -m gruvic.settings
--judge`` once its reading of the decisions was corrected (first from the
sign of the voltages, which a decision against the residue's sign breaks,
and over all 34 conversions including the two before the ramp). The
following table gives its result. The twelve runs shared the eight cores of
the machine with other work, so the CPU seconds are comparable with each
other only.

===============================================  ===========  ===========  ======  ======  ======
setting (``.option``, with xtrtol=7)             worst, typ   worst, cold  codes   CPU,    CPU,
                                                 (LSB)        (LSB)                typ s   cold s
===============================================  ===========  ===========  ======  ======  ======
reltol=1e-5 method=gear (reference)              -            -            -       2845    3083
reltol=1e-4 method=trap (the former setting)     0.0013       0.0019       0, 0    1267    1312
reltol=1e-4 method=trap abstol=1e-10 vntol=1e-5  0.0014       0.0020       0, 0    1221    1271
as above with chgtol=1e-13                       0.0272       0.0360       1, 1    788     789
reltol=2e-4 method=trap                          0.0018       0.0049       0, 1    1091    1106
reltol=2e-4 method=trap, abstol, vntol, chgtol   0.0435       0.0741       32, 2   723     722
===============================================  ===========  ===========  ======  ======  ======

The codes column gives the codes that differ from the reference at typ and
at slow_cold. None of them is explained. With chgtol, code 159 of channel A
became 158 at typ (last decision, residue 3.07 mV) and at slow_cold code 69
became 70 (seventh decision, residue -3.19 mV), and reltol 2e-4 moved the
same code at slow_cold. The voltages before those decisions agree within
0.1 mV, so these are decisions that the kickback at the comparator's clock
edge left undecided (section 1). The setting with abstol and vntol passed
at both corners and was taken.

The kickback was then traced to the DAC's bottom-plate drivers and the
drivers resized (section 1), and the study was run again on the changed
DAC, with the present setting and two values of chgtol as candidates. Its
result is given in the following table. The eight runs shared the eight
cores with other work. The slow_cold CPU seconds are the study's own; at
typ the run that stopped ended the study's command before it printed, so
its figures come from ``--judge`` on the run folders and its CPU seconds
from the run's process accounting read every 10 s, where they were read.

===============================================  ===========  ===========  ======  ======  ======
setting (``.option``, with xtrtol=7)             worst, typ   worst, cold  codes   CPU,    CPU,
                                                 (LSB)        (LSB)                typ s   cold s
===============================================  ===========  ===========  ======  ======  ======
reltol=1e-5 method=gear (reference)              -            -            -       3170    3423
reltol=1e-4 method=trap abstol=1e-10 vntol=1e-5  0.0019       0.0027       0, 0    1302    1325
as above with chgtol=5e-14                       0.0081       0.0107       0, 0    not     988
                                                                                   read
as above with chgtol=1e-13                       stopped      0.0342       -, 0    -       886
===============================================  ===========  ===========  ======  ======  ======

With chgtol 1e-13 the run at typ stopped 871 ns into the ramp with
"Timestep too small", so that setting is rejected although it passed at
slow_cold. chgtol 5e-14 passes at both corners with no code moved, 25% faster
than the present setting at slow_cold, and both decks now use it.
