//------------------------------------------------------------------------------
// gruvic_sar.sv  SAR sequence of one Gruvic channel
//------------------------------------------------------------------------------
module gruvic_sar (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [4:0] cycle,
    input  logic       idle,
    input  logic       start,
    input  logic       chop_next,
    input  logic [3:0] dither_next,
    input  logic       dec,
    output logic       track,
    output logic       cclk,
    output logic       chop,
    output logic       chopen,
    output logic [6:0] phigh,
    output logic [6:0] nhigh,
    output logic [3:0] dither,
    output logic [7:0] code,
    output logic       done,
    output logic       chop_used,
    output logic [3:0] dither_used
);

    logic [4:0] next;
    logic       compare;
    logic       window;
    logic       primed;
    logic       tracked;
    logic [3:0] dither_held;
    logic [2:0] bit_index;

    assign next      = (cycle == 19) ? 5'd0 : cycle + 5'd1;
    assign compare   = (cycle >= 10) && (cycle <= 17);
    assign bit_index = 3'(5'd17 - cycle);

    // The comparator clock is high in the second half of each comparison
    // cycle. window changes only while clk is high, so the gate cannot glitch.
    assign cclk = window & ~clk;

    //--------------------------------------------------------------------------
    // Sampling and chopper
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            track       <= 1'b0;
            chopen      <= 1'b0;
            chop        <= 1'b0;
            dither_held <= 4'd0;
        end else begin
            track  <= !idle && (next <= 8);
            chopen <= !idle && (next <= 9);
            if (start) begin
                chop        <= chop_next;
                dither_held <= dither_next;
            end
        end

    //--------------------------------------------------------------------------
    // Successive approximation
    //--------------------------------------------------------------------------
    // The decision of comparison cycle q is registered at the edge that ends
    // it, and the next weight is stepped on that same edge.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            window      <= 1'b0;
            phigh       <= 7'd0;
            nhigh       <= 7'd0;
            dither      <= 4'd0;
            code        <= 8'd0;
            done        <= 1'b0;
            primed      <= 1'b0;
            tracked     <= 1'b0;
            chop_used   <= 1'b0;
            dither_used <= 4'd0;
        end else begin
            window <= !idle && (next >= 10) && (next <= 17);
            dither <= (!idle && (next >= 10) && (next <= 17)) ? dither_held : 4'd0;
            done   <= 1'b0;
            // A channel marks nothing valid before it has completed one
            // conversion that tracked. After reset, B starts in its
            // comparison phase with nothing sampled.
            if (idle) begin
                primed  <= 1'b0;
                tracked <= 1'b0;
            end else if (track) begin
                tracked <= 1'b1;
            end
            if (!idle && compare) begin
                code[bit_index] <= dec;
                if (cycle == 17) begin
                    phigh       <= 7'd0;
                    nhigh       <= 7'd0;
                    done        <= primed;
                    primed      <= tracked;
                    chop_used   <= chop;
                    dither_used <= dither_held;
                end else begin
                    phigh[bit_index - 3'd1] <= dec;
                    nhigh[bit_index - 3'd1] <= !dec;
                end
            end
        end

endmodule
