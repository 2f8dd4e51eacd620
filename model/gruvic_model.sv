//------------------------------------------------------------------------------
// gruvic_model.sv  Both Gruvic channels with the notch, record by record
//------------------------------------------------------------------------------
// One run converts one record: +record=interleaved or single with
// +input=sine or dc, or +record=list, which converts the conversions of a
// file (channel, input, slope, chop, dither) without noise or notch.
module gruvic_model;

    localparam real PI = 3.141592653589793;

    gruvic_model_sequence signs ();
    gruvic_model_channel #(.NAME("a")) channel_a ();
    gruvic_model_channel #(.NAME("b")) channel_b ();
    gruvic_model_notch notch_a ();
    gruvic_model_notch notch_b ();

    string record, source, out_name, list_name, trace_name;
    int    count, window, bin, file, trace, trace_every;
    real   amplitude, level, phase, rate;

    //--------------------------------------------------------------------------
    // One conversion
    //--------------------------------------------------------------------------
    function automatic logic [7:0] convert(input bit channel, input real x, input real slope,
                                           input logic chop, input logic [3:0] dither);
        return channel ? channel_b.convert(x, slope, chop, dither)
                       : channel_a.convert(x, slope, chop, dither);
    endfunction

    //--------------------------------------------------------------------------
    // Records
    //--------------------------------------------------------------------------
    // Interleaved, channel B starts first after reset, as in the logic, and
    // takes the even conversions. Single-channel mode runs A alone at half
    // the rate.
    task automatic run_record();
        real        time_s, x, slope, omega;
        bit         channel;
        logic       chop;
        logic [3:0] dither;
        logic [7:0] code;
        int         corrected, uncorrected;
        omega = 2.0 * PI * rate * real'(bin) / real'(window);
        for (int index = 0; index < count; index++) begin
            channel = (record == "interleaved") ? !index[0] : 1'b0;
            time_s  = real'(index) / rate;
            if (source == "sine") begin
                x     = amplitude * $sin(omega * time_s + phase);
                slope = amplitude * omega * $cos(omega * time_s + phase);
            end else begin
                x     = level;
                slope = 0.0;
            end
            signs.next(chop, dither);
            code = convert(channel, x, slope, chop, dither);
            if (channel) begin
                corrected   = notch_b.correct(code, chop, dither);
                uncorrected = notch_b.uncorrected(code, chop, dither);
            end else begin
                corrected   = notch_a.correct(code, chop, dither);
                uncorrected = notch_a.uncorrected(code, chop, dither);
            end
            if (index >= count - window)
                $fwrite(file, "%0d %0d %0d %0d %0d %0d %0d\n", index, channel, chop, dither,
                        code, corrected, uncorrected);
            if (trace != 0 && index % trace_every == 0)
                $fwrite(trace, "%0d %.6f %.6f\n", index, notch_a.estimate_lsb(), notch_b.estimate_lsb());
        end
        $display("offset_a_estimate_lsb = %.6f", notch_a.estimate_lsb());
        $display("offset_b_estimate_lsb = %.6f", notch_b.estimate_lsb());
    endtask

    // Conversions of a transistor run, read from a file, one a line.
    task automatic run_list();
        int         list, channel, chop, dither, found, line;
        real        x, slope;
        logic [7:0] code;
        channel_a.noisy = 1'b0;
        channel_b.noisy = 1'b0;
        list = $fopen(list_name, "r");
        if (list == 0) $fatal(1, "model: can't read %s", list_name);
        line = 0;
        while (!$feof(list)) begin
            found = $fscanf(list, "%d %f %f %d %d\n", channel, x, slope, chop, dither);
            if (found == -1) break;
            line++;
            if (found != 5 || channel > 1 || chop > 1 || dither > 15)
                $fatal(1, "model: %s line %0d is not 'channel input slope chop dither'", list_name, line);
            code = convert(channel[0], x, slope, chop[0], dither[3:0]);
            $fwrite(file, "%0d\n", code);
        end
        $fclose(list);
    endtask

    //--------------------------------------------------------------------------
    // Settings
    //--------------------------------------------------------------------------
    initial begin
        channel_a.setup();
        channel_b.setup();
        if (!$value$plusargs("record=%s", record)) $fatal(1, "model: no +record");
        if (!$value$plusargs("out=%s", out_name))  $fatal(1, "model: no +out");
        file = $fopen(out_name, "w");
        if (file == 0) $fatal(1, "model: can't write %s", out_name);

        if (record == "list") begin
            if (!$value$plusargs("list=%s", list_name)) $fatal(1, "model: no +list");
            run_list();
        end else if (record == "interleaved" || record == "single") begin
            if (!$value$plusargs("input=%s", source)) $fatal(1, "model: no +input");
            if (!$value$plusargs("count=%d", count))  count = 1 << 22;
            if (!$value$plusargs("window=%d", window)) window = 1 << 14;
            if (!$value$plusargs("phase=%f", phase))  phase = 0.3;
            rate = (record == "interleaved") ? 10e6 : 5e6;
            // optional trace of the notch estimates, for plots
            trace = 0;
            if ($value$plusargs("trace=%s", trace_name)) begin
                if (!$value$plusargs("trace_every=%d", trace_every) || trace_every < 1) trace_every = 4096;
                trace = $fopen(trace_name, "w");
                if (trace == 0) $fatal(1, "model: can't write %s", trace_name);
            end
            if (source == "sine") begin
                if (!$value$plusargs("amplitude_v=%f", amplitude)) $fatal(1, "model: no +amplitude_v");
                if (!$value$plusargs("bin=%d", bin)) $fatal(1, "model: no +bin");
            end else if (source == "dc") begin
                if (!$value$plusargs("level_v=%f", level)) $fatal(1, "model: no +level_v");
            end else
                $fatal(1, "model: +input=%s is neither sine nor dc", source);
            if (window > count) $fatal(1, "model: window of %0d beyond %0d conversions", window, count);
            run_record();
            if (trace != 0) $fclose(trace);
        end else
            $fatal(1, "model: +record=%s is not interleaved, single or list", record);

        $fclose(file);
        $finish;
    end

endmodule
