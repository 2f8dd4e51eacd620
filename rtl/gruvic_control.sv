//------------------------------------------------------------------------------
// gruvic_control.sv  Conversion control of both Gruvic channels
//------------------------------------------------------------------------------
module gruvic_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       dec_a,
    input  logic       dec_b,
    output logic       track_a,
    output logic       track_b,
    output logic       cclk_a,
    output logic       cclk_b,
    output logic       chop_a,
    output logic       chop_b,
    output logic       chopen_a,
    output logic       chopen_b,
    output logic [6:0] phigh_a,
    output logic [6:0] phigh_b,
    output logic [6:0] nhigh_a,
    output logic [6:0] nhigh_b,
    output logic [3:0] dither_a,
    output logic [3:0] dither_b,
    output logic [7:0] code,
    output logic       code_valid,
    output logic       code_channel,
    output logic       code_chop,
    output logic [3:0] code_dither
);

    //--------------------------------------------------------------------------
    // Reset and mode synchronisers
    //--------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [1:0] mode_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) mode_sync <= 2'b00;
        else          mode_sync <= {mode_sync[0], mode};

    //--------------------------------------------------------------------------
    // Frame counter
    //--------------------------------------------------------------------------
    // cycle is channel A's cycle in its conversion; channel B runs 10 behind.
    logic [4:0] cycle;
    logic [4:0] cycle_b;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)          cycle <= 5'd0;
        else if (cycle == 19)  cycle <= 5'd0;
        else                   cycle <= cycle + 5'd1;

    assign cycle_b = (cycle >= 10) ? cycle - 5'd10 : cycle + 5'd10;

    // Channel B is idled or woken only between its own conversions.
    logic single;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)           single <= 1'b0;
        else if (cycle_b == 18) single <= mode_sync[1];

    //--------------------------------------------------------------------------
    // Chop and dither sequences
    //--------------------------------------------------------------------------
    // Both advance once for every conversion that starts, A and B in turn.
    logic [22:0] chop_lfsr;
    logic [30:0] dither_lfsr;
    logic        start_a;
    logic        start_b;
    logic        chop_next;
    logic [3:0]  dither_next;

    assign start_a     = (cycle == 18);
    assign start_b     = (cycle_b == 18) && !mode_sync[1];
    assign chop_next   = gruvic_sequence_pkg::chop_bit(chop_lfsr);
    assign dither_next = gruvic_sequence_pkg::dither_bits(dither_lfsr);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            chop_lfsr   <= gruvic_sequence_pkg::CHOP_SEED;
            dither_lfsr <= gruvic_sequence_pkg::DITHER_SEED;
        end else if (start_a || start_b) begin
            chop_lfsr   <= {chop_lfsr[21:0], chop_next};
            dither_lfsr <= gruvic_sequence_pkg::dither_step(dither_lfsr, dither_next);
        end

    //--------------------------------------------------------------------------
    // Channels
    //--------------------------------------------------------------------------
    logic [7:0] code_a, code_b;
    logic       done_a, done_b;
    logic       chop_sign_a, chop_sign_b;
    logic [3:0] dither_used_a, dither_used_b;

    gruvic_sar sar_a (
        .clk, .reset_n, .cycle(cycle), .idle(1'b0),
        .start(start_a), .chop_next, .dither_next, .dec(dec_a),
        .track(track_a), .cclk(cclk_a), .chop(chop_a), .chopen(chopen_a),
        .phigh(phigh_a), .nhigh(nhigh_a), .dither(dither_a),
        .code(code_a), .done(done_a), .chop_used(chop_sign_a), .dither_used(dither_used_a)
    );

    gruvic_sar sar_b (
        .clk, .reset_n, .cycle(cycle_b), .idle(single),
        .start(start_b), .chop_next, .dither_next, .dec(dec_b),
        .track(track_b), .cclk(cclk_b), .chop(chop_b), .chopen(chopen_b),
        .phigh(phigh_b), .nhigh(nhigh_b), .dither(dither_b),
        .code(code_b), .done(done_b), .chop_used(chop_sign_b), .dither_used(dither_used_b)
    );

    //--------------------------------------------------------------------------
    // Output chopper
    //--------------------------------------------------------------------------
    // A code taken with the crossed chopper is mirrored by inversion, which
    // never wraps at the ends of the range.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code         <= 8'd0;
            code_valid   <= 1'b0;
            code_channel <= 1'b0;
            code_chop    <= 1'b0;
            code_dither  <= 4'd0;
        end else begin
            code_valid <= done_a || done_b;
            if (done_a) begin
                code         <= chop_sign_a ? ~code_a : code_a;
                code_channel <= 1'b0;
                code_chop    <= chop_sign_a;
                code_dither  <= dither_used_a;
            end else if (done_b) begin
                code         <= chop_sign_b ? ~code_b : code_b;
                code_channel <= 1'b1;
                code_chop    <= chop_sign_b;
                code_dither  <= dither_used_b;
            end
        end

endmodule

