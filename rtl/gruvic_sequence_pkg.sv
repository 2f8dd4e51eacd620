//------------------------------------------------------------------------------
// gruvic_sequence_pkg.sv  Chop and dither sequences of the Gruvic converter
//------------------------------------------------------------------------------
// Shared by the control logic and the converter model, so that both draw
// the same signs and dither levels conversion for conversion.
package gruvic_sequence_pkg;

    localparam logic [22:0] CHOP_SEED   = 23'h5A3C91;
    localparam logic [30:0] DITHER_SEED = 31'h2B6E_1D47;

    /* verilator lint_off UNUSEDSIGNAL */

    // x^23 + x^18 + 1
    function automatic logic chop_bit(input logic [22:0] state);
        return state[22] ^ state[17];
    endfunction

    // x^31 + x^28 + 1, two bits a step: the oldest bit and the new one
    function automatic logic [1:0] dither_bits(input logic [30:0] state);
        return {state[0], state[30] ^ state[27]};
    endfunction

    /* verilator lint_on UNUSEDSIGNAL */

endpackage
