//------------------------------------------------------------------------------
// gruvic_model_channel.sv  Conversion-level model of one Gruvic channel
//------------------------------------------------------------------------------
// Parameters come from the block simulations of the same run, as plusargs
// with the channel's name in front (+a_offset_mv=...). A missing one stops
// the run.
module gruvic_model_channel #(
    parameter string NAME = "a"
);

    localparam real LSB_V       = 1.6 / 256.0;
    localparam real FULL_SCALE  = 0.8;
    localparam real SLOPE_SCALE = 6.283185307179586 * 4.8993e6 * FULL_SCALE;

    real offset_v;
    real noise_v;
    real weight_v [7];
    real dither_v [4];
    real straight_mv [6];
    real crossed_mv  [6];
    bit  noisy = 1'b1;

    gruvic_model_noise #(.STREAM(NAME == "a" ? 64'd1 : 64'd2)) noise ();

    //--------------------------------------------------------------------------
    // Parameters
    //--------------------------------------------------------------------------
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model: no +%s", name);
        return value;
    endfunction

    // Called by the top before the first conversion, because the order of
    // initial blocks between modules is not defined.
    function automatic void setup();
        longint unsigned seed;
        offset_v = 1e-3 * required({NAME, "_offset_mv"});
        noise_v  = 1e-3 * required("noise_mv");
        for (int k = 0; k < 7; k++)
            weight_v[k] = LSB_V * required($sformatf("%s_weight%0d_lsb", NAME, k));
        for (int k = 0; k < 4; k++)
            dither_v[k] = LSB_V * required($sformatf("%s_dither%0d_lsb", NAME, k));
        for (int k = 0; k < 6; k++) begin
            straight_mv[k] = required($sformatf("straight%0d_mv", k));
            crossed_mv[k]  = required($sformatf("crossed%0d_mv", k));
        end
        if (!$value$plusargs("seed=%d", seed)) seed = 64'd1;
        noise.seed(seed);
    endfunction

    //--------------------------------------------------------------------------
    // Sampling
    //--------------------------------------------------------------------------
    // Held top-plate value: the chopped input plus the error fitted against
    // input level u and slope r, for the chop sign in use.
    function automatic real held(input real x, input real slope, input logic chop);
        real u, r, error_mv;
        u = x / FULL_SCALE;
        r = slope / SLOPE_SCALE;
        if (chop)
            error_mv = crossed_mv[0] + crossed_mv[1] * u + crossed_mv[2] * u * u
                     + crossed_mv[3] * u * u * u + crossed_mv[4] * r + crossed_mv[5] * u * r;
        else
            error_mv = straight_mv[0] + straight_mv[1] * u + straight_mv[2] * u * u
                     + straight_mv[3] * u * u * u + straight_mv[4] * r + straight_mv[5] * u * r;
        return (chop ? -x : x) + 1e-3 * error_mv;
    endfunction

    //--------------------------------------------------------------------------
    // Conversion
    //--------------------------------------------------------------------------
    // Eight decisions on the top plates against the comparator's offset, each
    // with its own noise draw. A decision of 1 steps the next weight down,
    // a 0 steps it up. The output chopper mirrors by inversion.
    function automatic logic [7:0] convert(input real x, input real slope,
                                           input logic chop, input logic [3:0] dither);
        logic [7:0] code;
        real        residue;
        residue = held(x, slope, chop);
        for (int k = 0; k < 4; k++)
            if (dither[k]) residue = residue + dither_v[k];
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            code[bit_index] = residue + (noisy ? noise_v * noise.gauss() : 0.0) > offset_v;
            if (bit_index > 0)
                residue = residue + (code[bit_index] ? -weight_v[bit_index - 1] : weight_v[bit_index - 1]);
        end
        return chop ? ~code : code;
    endfunction

endmodule
