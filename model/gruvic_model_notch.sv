//------------------------------------------------------------------------------
// gruvic_model_notch.sv  Offset notch of one channel, with dither removal
//------------------------------------------------------------------------------
// The notch works on the chopped code, where the channel's offset is a dc
// level and the input is spread by the chop sign. Values are in quarter LSB
// with FRACTION more bits; the corrected output has four fractional bits.
module gruvic_model_notch #(
    parameter int STEP     = 18,
    parameter int FRACTION = 24
);

    longint estimate = 0;

    // chopped value, mid-scale at 0, dither taken out
    function automatic longint chopped(input logic [7:0] code, input logic chop, input logic [3:0] dither);
        logic [7:0] raw;
        raw = chop ? ~code : code;
        return 4 * longint'(raw) + 2 - 512 - longint'(gruvic_sequence_pkg::dither_quarters(dither));
    endfunction

    // sixteenths of an LSB, 0 to 4095, mid-scale between codes 127 and 128
    function automatic int output_code(input longint value, input logic chop);
        longint rounded;
        rounded = ((chop ? -value : value) + (64'sd1 <<< (FRACTION - 3))) >>> (FRACTION - 2);
        rounded = rounded + 2040;
        return int'(rounded < 0 ? 0 : rounded > 4095 ? 4095 : rounded);
    endfunction

    function automatic int correct(input logic [7:0] code, input logic chop, input logic [3:0] dither);
        longint error;
        error    = (chopped(code, chop, dither) <<< FRACTION) - estimate;
        estimate = estimate + (error >>> STEP);
        return output_code(error, chop);
    endfunction

    // the same output without the notch
    function automatic int uncorrected(input logic [7:0] code, input logic chop, input logic [3:0] dither);
        return output_code(chopped(code, chop, dither) <<< FRACTION, chop);
    endfunction

    function automatic real estimate_lsb();
        return real'(estimate) / (4.0 * real'(64'sd1 <<< FRACTION));
    endfunction

endmodule
