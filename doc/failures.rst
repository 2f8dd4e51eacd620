=====================
Gruvic Design Failures
=====================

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
