//------------------------------------------------------------------------------
// gruvic_cosim.v  Control logic packed into vectors for d_cosim
//------------------------------------------------------------------------------
// vlnggen maps each vector most significant bit first onto the bench's node
// list, but groups the vectors by Verilator's storage width before that, and
// its shim shifts an int. So every output vector is 17 to 32 bits wide, and
// the Makefile checks the order that the build took.
module gruvic_cosim (
    input  wire [4:0]  pins_in,
    output wire [19:0] pins_a,
    output wire [19:0] pins_b,
    output wire [19:0] pins_code
);

    gruvic_control control (
        .clk          (pins_in[0]),
        .rst_n        (pins_in[1]),
        .mode         (pins_in[2]),
        .dec_a        (pins_in[3]),
        .dec_b        (pins_in[4]),
        .track_a      (pins_a[19]),
        .cclk_a       (pins_a[18]),
        .chop_a       (pins_a[17]),
        .chopen_a     (pins_a[16]),
        .phigh_a      (pins_a[15:9]),
        .nhigh_a      (pins_a[8:2]),
        .dither_a     (pins_a[1:0]),
        .track_b      (pins_b[19]),
        .cclk_b       (pins_b[18]),
        .chop_b       (pins_b[17]),
        .chopen_b     (pins_b[16]),
        .phigh_b      (pins_b[15:9]),
        .nhigh_b      (pins_b[8:2]),
        .dither_b     (pins_b[1:0]),
        .code         (pins_code[12:5]),
        .code_valid   (pins_code[4]),
        .code_channel (pins_code[3]),
        .code_chop    (pins_code[2]),
        .code_dither  (pins_code[1:0])
    );

    assign pins_code[19:13] = 7'd0;

endmodule
