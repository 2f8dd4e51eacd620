//------------------------------------------------------------------------------
// gruvic_cosim.v  Control logic packed into vectors for d_cosim
//------------------------------------------------------------------------------
// vlnggen maps each vector most significant bit first onto the bench's node
// list, but groups the vectors by Verilator's storage width before that, and
// its shim shifts an int. So every output vector is 17 to 32 bits wide, and
// the Makefile checks the order that the build took.
module gruvic_cosim (
    input  wire [4:0]  pins_in,
    output wire [21:0] pins_a,
    output wire [21:0] pins_b,
    output wire [19:0] pins_code
);

    gruvic_control control (
        .clk          (pins_in[0]),
        .rst_n        (pins_in[1]),
        .mode         (pins_in[2]),
        .dec_a        (pins_in[3]),
        .dec_b        (pins_in[4]),
        .track_a      (pins_a[21]),
        .cclk_a       (pins_a[20]),
        .chop_a       (pins_a[19]),
        .chopen_a     (pins_a[18]),
        .phigh_a      (pins_a[17:11]),
        .nhigh_a      (pins_a[10:4]),
        .dither_a     (pins_a[3:0]),
        .track_b      (pins_b[21]),
        .cclk_b       (pins_b[20]),
        .chop_b       (pins_b[19]),
        .chopen_b     (pins_b[18]),
        .phigh_b      (pins_b[17:11]),
        .nhigh_b      (pins_b[10:4]),
        .dither_b     (pins_b[3:0]),
        .code         (pins_code[14:7]),
        .code_valid   (pins_code[6]),
        .code_channel (pins_code[5]),
        .code_chop    (pins_code[4]),
        .code_dither  (pins_code[3:0])
    );

    assign pins_code[19:15] = 5'd0;

endmodule
