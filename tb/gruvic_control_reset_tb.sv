//------------------------------------------------------------------------------
// gruvic_control_reset_tb.sv  Reset test of the control logic in Icarus
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module gruvic_control_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       mode = 1'bx;
    logic       dec_a = 1'bx;
    logic       dec_b = 1'bx;
    logic       track_a, track_b, cclk_a, cclk_b, chop_a, chop_b, chopen_a, chopen_b;
    logic [6:0] phigh_a, phigh_b, nhigh_a, nhigh_b;
    logic [3:0] dither_a, dither_b, code_dither;
    logic [7:0] code;
    logic       code_valid, code_channel, code_chop;

    gruvic_control dut (.*);

    always #5 clk = ~clk;

    wire [58:0] outputs = {track_a, track_b, cclk_a, cclk_b, chop_a, chop_b, chopen_a, chopen_b,
                           phigh_a, phigh_b, nhigh_a, nhigh_b, dither_a, dither_b,
                           code, code_valid, code_channel, code_chop, code_dither};

    integer unknown = 0;
    integer checks  = 0;

    // valid codes before the channel's second sampling instant
    // Sampling instants are counted from reset, and from the end of an idle
    // stretch (TRACK low for more than a frame), so a channel's first
    // conversion after reset or wake-up must never be marked valid.
    integer early = 0;
    integer samples_a = 0, samples_b = 0;
    integer low_a = 0, low_b = 0;
    logic   track_a_last = 1'b0, track_b_last = 1'b0;

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            samples_a = 0;
            samples_b = 0;
        end else begin
            low_a = track_a ? 0 : low_a + 1;
            low_b = track_b ? 0 : low_b + 1;
            if (low_a > 20) samples_a = 0;
            if (low_b > 20) samples_b = 0;
            if (track_a_last && !track_a) samples_a++;
            if (track_b_last && !track_b) samples_b++;
            if (code_valid === 1'b1 && ((code_channel === 1'b0 && samples_a < 2) ||
                                        (code_channel === 1'b1 && samples_b < 2))) begin
                $display("early valid code of channel %0d at %0t", code_channel, $time);
                early++;
            end
        end
        track_a_last = track_a;
        track_b_last = track_b;
    end

    task automatic check(input string when);
        integer count;
        count = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) count++;
        if (count != 0) $display("unknown output bits %0d %s at %0t", count, when, $time);
        unknown += count;
        checks++;
    endtask

    initial begin
        // Registers start unknown; the asynchronous reset alone must clear
        // every output, before any clock edge and with the inputs unknown.
        #2 rst_n = 1'b0;
        #1 check("right after reset is asserted");

        repeat (3) @(negedge clk) check("while reset is held");

        // Release between edges, then run interleaved and single-channel
        // frames with arbitrary decisions.
        mode  = 1'b0;
        dec_a = 1'b0;
        dec_b = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (200) begin
            @(negedge clk);
            dec_a = $urandom % 2;
            dec_b = $urandom % 2;
            check("after release");
        end
        mode = 1'b1;
        repeat (100) @(negedge clk) check("in single-channel mode");
        mode = 1'b0;
        repeat (100) @(negedge clk) check("after the return to interleaved mode");

        // A second reset in mid-conversion.
        rst_n = 1'b0;
        #1 check("after a second reset");

        $display("reset_checks = %0d", checks);
        $display("reset_unknown_bits = %0d", unknown);
        $display("early_valid_codes = %0d", early);
        $finish;
    end

endmodule
