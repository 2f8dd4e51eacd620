//------------------------------------------------------------------------------
// gruvic_control_tb.sv  Self-checking bench of the control logic around the model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module gruvic_control_tb;

    localparam real LSB_V = 1.6 / 256.0;
    localparam real PI    = 3.141592653589793;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    logic       dec_a = 1'b0;
    logic       dec_b = 1'b0;
    logic       track_a, track_b, cclk_a, cclk_b, chop_a, chop_b, chopen_a, chopen_b;
    logic [6:0] phigh_a, phigh_b, nhigh_a, nhigh_b;
    logic [3:0] dither_a, dither_b, code_dither;
    logic [7:0] code;
    logic       code_valid, code_channel, code_chop;

    gruvic_control dut (.*);

    gruvic_model_channel #(.NAME("a")) model_a ();
    gruvic_model_channel #(.NAME("b")) model_b ();
    gruvic_model_sequence signs ();

    always #5 clk = ~clk;

    integer failures = 0;
    integer checked  = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("failure at %0t ns: %s", $time, what);
    endtask

    //--------------------------------------------------------------------------
    // Input
    //--------------------------------------------------------------------------
    // Differential input in volts: a ramp beyond both ends, a sine, dc levels.
    string shape = "ramp";
    real   level = 0.0;
    real   ramp_start = 0.0, ramp_time = 1.0;

    function automatic real input_v(input real t);
        case (shape)
            "ramp":  return -0.85 + 1.7 * (t - ramp_start) / ramp_time;
            "sine":  return 0.75 * $sin(2.0 * PI * 1.234e6 * t * 1e-9 + 0.4);
            default: return level;
        endcase
    endfunction

    function automatic real slope_v(input real t);
        case (shape)
            "ramp":  return 1.7 / (ramp_time * 1e-9);
            "sine":  return 0.75 * 2.0 * PI * 1.234e6 * $cos(2.0 * PI * 1.234e6 * t * 1e-9 + 0.4);
            default: return 0.0;
        endcase
    endfunction

    //--------------------------------------------------------------------------
    // Chop and dither sequence
    //--------------------------------------------------------------------------
    // The model's sequence advances at each conversion start of the logic,
    // and its values belong to that channel's next conversion. The starts
    // are read inside the logic; a channel's first conversion after reset
    // tracks with the reset values.
    logic       next_chop [2];
    logic [3:0] next_dither [2];

    // The same sequences, stepped bit by bit from their recurrences
    // b[n] = b[n-23] ^ b[n-18] and b[n] = b[n-31] ^ b[n-28], as a check of
    // the package's four-step update that does not share its code.
    logic [22:0] chop_bits   = gruvic_sequence_pkg::CHOP_SEED;
    logic [30:0] dither_bits = gruvic_sequence_pkg::DITHER_SEED;
    integer      levels [12];

    always @(posedge clk) begin
        if (rst_n === 1'b1 && (dut.start_a || dut.start_b)) begin
            logic       chop, bit_value;
            logic [3:0] dither, expected_dither;
            signs.next(chop, dither);
            bit_value = chop_bits[22] ^ chop_bits[17];
            chop_bits = {chop_bits[21:0], bit_value};
            for (int k = 0; k < 4; k++) begin
                bit_value = dither_bits[30] ^ dither_bits[27];
                dither_bits = {dither_bits[29:0], bit_value};
                expected_dither[k] = bit_value;
            end
            if (chop !== chop_bits[0] || dither !== expected_dither)
                fail($sformatf("sequence: chop %b dither %b, recurrences give %b and %b", chop, dither,
                               chop_bits[0], expected_dither));
            levels[gruvic_sequence_pkg::dither_quarters(dither) + 4]++;
            if (dut.start_a) begin
                next_chop[0] <= chop;
                next_dither[0] <= dither;
            end else begin
                next_chop[1] <= chop;
                next_dither[1] <= dither;
            end
        end
    end

    //--------------------------------------------------------------------------
    // Analog channels
    //--------------------------------------------------------------------------
    // Each channel holds the chopped input at TRACK's fall, then the
    // comparator decides at each rise of CCLK on the top plates that the
    // logic's DAC controls and dither set.
    real held [2];

    function automatic real residue(input bit channel, input logic [6:0] phigh, input logic [6:0] nhigh,
                                    input logic [3:0] dither);
        real value;
        value = held[channel];
        for (int k = 0; k < 7; k++) begin
            if (phigh[k]) value -= (channel ? model_b.weight_v[k] : model_a.weight_v[k]);
            if (nhigh[k]) value += (channel ? model_b.weight_v[k] : model_a.weight_v[k]);
        end
        for (int k = 0; k < 4; k++)
            if (dither[k]) value += (channel ? model_b.dither_v[k] : model_a.dither_v[k]);
        return value;
    endfunction

    always @(posedge cclk_a) #1 dec_a = residue(0, phigh_a, nhigh_a, dither_a) > model_a.offset_v;
    always @(posedge cclk_b) #1 dec_b = residue(1, phigh_b, nhigh_b, dither_b) > model_b.offset_v;

    //--------------------------------------------------------------------------
    // Expected codes
    //--------------------------------------------------------------------------
    // A tracked conversion becomes an expected code at its sampling instant,
    // except the first after reset or after a channel was idle for a frame,
    // which primes the channel and must never be marked valid.
    typedef struct {
        logic [7:0] code;
        logic       chop;
        logic [3:0] dither;
        integer     due;
    } expected_t;

    expected_t expected [2][$];
    integer    tracked [2] = '{0, 0};
    integer    idle [2]    = '{0, 0};
    integer    cycle = 0;

    // coverage of codes 0, 127, 128 and 255 under both chop signs
    integer    seen [4][2];

    function automatic int corner_index(input logic [7:0] value);
        case (value)
            8'd0:    return 0;
            8'd127:  return 1;
            8'd128:  return 2;
            8'd255:  return 3;
            default: return -1;
        endcase
    endfunction

    task automatic sampled(input bit channel);
        expected_t item;
        real x, slope;
        tracked[channel]++;
        if (tracked[channel] == 1) return;
        x = input_v($realtime);
        slope = slope_v($realtime);
        item.chop   = next_chop[channel];
        item.dither = next_dither[channel];
        if ((channel ? chop_b : chop_a) !== item.chop)
            fail($sformatf("channel %0d sampled with CHOP %b, the sequence gives %b", channel,
                           channel ? chop_b : chop_a, item.chop));
        held[channel] = channel ? model_b.held(x, slope, item.chop) : model_a.held(x, slope, item.chop);
        item.code = channel ? model_b.convert(x, slope, item.chop, item.dither)
                            : model_a.convert(x, slope, item.chop, item.dither);
        item.due = cycle + 12;
        expected[channel].push_back(item);
    endtask

    always @(negedge track_a) if (rst_n === 1'b1) sampled(1'b0);
    always @(negedge track_b) if (rst_n === 1'b1) sampled(1'b1);

    always @(posedge clk) begin
        cycle++;
        if (rst_n !== 1'b1) begin
            for (int channel = 0; channel < 2; channel++) begin
                expected[channel].delete();
                tracked[channel] = 0;
                idle[channel] = 0;
                next_chop[channel] = 1'b0;
                next_dither[channel] = 4'd0;
            end
            signs.restart();
            chop_bits   = gruvic_sequence_pkg::CHOP_SEED;
            dither_bits = gruvic_sequence_pkg::DITHER_SEED;
        end else begin
            for (int channel = 0; channel < 2; channel++) begin
                logic track;
                track = channel[0] ? track_b : track_a;
                idle[channel] = track ? 0 : idle[channel] + 1;
                if (idle[channel] > 20) tracked[channel] = 0;
                if (expected[channel].size() != 0 && cycle > expected[channel][0].due) begin
                    fail($sformatf("channel %0d: no code for a conversion", channel));
                    void'(expected[channel].pop_front());
                end
            end

            if (code_valid !== 1'b0) begin
                bit        channel;
                expected_t item;
                channel = code_channel;
                if ($isunknown({code_valid, code_channel, code_chop, code_dither, code}))
                    fail("unknown output with a valid code");
                else if (expected[channel].size() == 0)
                    fail($sformatf("channel %0d: code %0d without a tracked conversion", channel, code));
                else begin
                    item = expected[channel].pop_front();
                    checked++;
                    if (code !== item.code || code_chop !== item.chop || code_dither !== item.dither)
                        fail($sformatf("channel %0d: code %0d chop %b dither %0d, model %0d chop %b dither %0d",
                                       channel, code, code_chop, code_dither, item.code, item.chop, item.dither));
                    if (corner_index(code) >= 0) seen[corner_index(code)][code_chop]++;
                end
            end
        end
    end

    //--------------------------------------------------------------------------
    // Sequence of the test
    //--------------------------------------------------------------------------
    task automatic frames(input int count);
        repeat (20 * count) @(posedge clk);
    endtask

    initial begin
        model_a.setup();
        model_b.setup();
        model_a.noisy = 1'b0;
        model_b.noisy = 1'b0;
        for (int k = 0; k < 4; k++) seen[k] = '{0, 0};
        foreach (levels[k]) levels[k] = 0;

        #23 rst_n = 1'b1;

        // ramp over the whole range and beyond it, 300 conversions a channel
        ramp_start = $realtime;
        ramp_time  = 300 * 200.0;
        frames(300);

        // sine, 200 conversions a channel
        shape = "sine";
        frames(200);

        // dc at the centres of codes 0, 127, 128 and 255
        shape = "dc";
        foreach (seen[k]) begin
            level = ((k == 0 ? 0 : k == 1 ? 127 : k == 2 ? 128 : 255) - 127.5) * LSB_V * 0.965;
            frames(20);
        end

        // MODE changes at every phase of the frame, rising and falling
        level = 0.21;
        for (int phase = 0; phase < 20; phase++) begin
            repeat (phase + 1) @(posedge clk);
            #3 mode = 1'b1;
            frames(3);
            repeat (20 - phase) @(posedge clk);
            #7 mode = 1'b0;
            frames(3);
        end

        // reset in the middle of a conversion of A, then of B
        shape = "ramp";
        ramp_start = $realtime;
        ramp_time  = 100 * 200.0;
        for (int which = 0; which < 2; which++) begin
            wait (dut.cycle == (which[0] ? 5'd3 : 5'd13));
            #2 rst_n = 1'b0;
            #25 rst_n = 1'b1;
            frames(50);
        end

        foreach (seen[k])
            for (int chop = 0; chop < 2; chop++)
                if (seen[k][chop] == 0) fail($sformatf("code %0d never seen with chop %0d",
                                                        k == 0 ? 0 : k == 1 ? 127 : k == 2 ? 128 : 255, chop));
        // every dither level, -1 to +1.75 LSB, with its share of starts: the
        // coarse step is 0 half the time
        foreach (levels[k]) begin
            int total, expected;
            total = 0;
            foreach (levels[j]) total += levels[j];
            expected = total / 16 * ((k >= 4 && k < 8) ? 2 : 1);
            if (levels[k] < expected / 2 || levels[k] > expected * 2)
                fail($sformatf("dither level %0d quarter LSB drawn %0d times of %0d", k - 4, levels[k], total));
        end
        $display("checked_codes = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
