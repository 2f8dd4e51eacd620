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

    // x^31 + x^28 + 1, four steps at once, which its taps allow: bit 0 is
    // the first new bit. The register takes them as {state[26:0], bit 0,
    // bit 1, bit 2, bit 3}.
    function automatic logic [3:0] dither_bits(input logic [30:0] state);
        return {state[27] ^ state[24], state[28] ^ state[25], state[29] ^ state[26], state[30] ^ state[27]};
    endfunction

    function automatic logic [30:0] dither_step(input logic [30:0] state, input logic [3:0] bits);
        return {state[26:0], bits[0], bits[1], bits[2], bits[3]};
    endfunction

    // dither level in quarter LSB: DITHER0 to DITHER2 add 1/4, 1/2 and 1 LSB,
    // DITHER3 takes 1 LSB away
    function automatic int dither_quarters(input logic [3:0] dither);
        return int'(dither[0]) + 2 * int'(dither[1]) + 4 * int'(dither[2]) - 4 * int'(dither[3]);
    endfunction

    /* verilator lint_on UNUSEDSIGNAL */

endpackage
