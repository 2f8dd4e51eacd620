//------------------------------------------------------------------------------
// gruvic_model_sequence.sv  Chop signs and dither levels, conversion by conversion
//------------------------------------------------------------------------------
// Both sequences advance once for every conversion that starts, in the
// order the control logic starts them.
module gruvic_model_sequence;

    logic [22:0] chop_lfsr   = gruvic_sequence_pkg::CHOP_SEED;
    logic [30:0] dither_lfsr = gruvic_sequence_pkg::DITHER_SEED;

    // back to the seeds, as the logic's reset does
    task automatic restart();
        chop_lfsr   = gruvic_sequence_pkg::CHOP_SEED;
        dither_lfsr = gruvic_sequence_pkg::DITHER_SEED;
    endtask

    task automatic next(output logic chop, output logic [3:0] dither);
        chop        = gruvic_sequence_pkg::chop_bit(chop_lfsr);
        dither      = gruvic_sequence_pkg::dither_bits(dither_lfsr);
        chop_lfsr   = {chop_lfsr[21:0], chop};
        dither_lfsr = gruvic_sequence_pkg::dither_step(dither_lfsr, dither);
    endtask

endmodule
