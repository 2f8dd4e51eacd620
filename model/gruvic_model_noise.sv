//------------------------------------------------------------------------------
// gruvic_model_noise.sv  Seeded Gaussian source for comparator noise
//------------------------------------------------------------------------------
module gruvic_model_noise #(
    parameter longint unsigned STREAM = 64'd1
);

    // splitmix64, then Box-Muller two values at a time
    longint unsigned state = 64'd0;
    real             spare = 0.0;
    bit              held  = 1'b0;

    function automatic void seed(input longint unsigned value);
        state = value ^ (STREAM * 64'h9E37_79B9_7F4A_7C15);
        held  = 1'b0;
    endfunction

    function automatic longint unsigned draw();
        longint unsigned z;
        state = state + 64'h9E37_79B9_7F4A_7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    // uniform on (0, 1), never 0
    function automatic real uniform();
        return (real'(draw() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius, angle;
        if (held) begin
            held = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 6.283185307179586 * uniform();
        spare  = radius * $sin(angle);
        held   = 1'b1;
        return radius * $cos(angle);
    endfunction

endmodule
