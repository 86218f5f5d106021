// ------------------------------------------------------------------------
// forvel_ctl_tb.sv   self-checking testbench of the serial port and analog model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module forvel_ctl_tb;

    localparam logic [3:0] KEY    = 4'b1010;
    localparam realtime    SETTLE = 200;

    // ---------------------------------------------------------------- device
    logic       sclk;
    logic       sdi;
    logic       csn;
    logic       rst_n;
    wire        tin_sel;
    wire        gain2;
    wire  [1:0] atb_sel;
    wire  [3:0] control = {atb_sel, gain2, tin_sel};

    forvel_ctl dut (
        .sclk    (sclk),
        .sdi     (sdi),
        .csn     (csn),
        .rst_n   (rst_n),
        .tin_sel (tin_sel),
        .gain2   (gain2),
        .atb_sel (atb_sel)
    );

    // ---------------------------------------------------------------- analog path
    localparam real PI             = 3.141592653589793;
    localparam real VDD            = 1.2;
    localparam real STEP           = 0.5;         // ns, model and tone
    localparam real TONE_FREQUENCY = 1.0e6;       // Hz
    localparam real TONE_AMPLITUDE = 0.05;        // V peak

    real vdd = VDD;
    real in  = VDD / 2;
    real tin = VDD / 2;
    real vb  = 0.0;
    real out;
    real atb;

    forvel_model #(.STEP_NS(STEP)) analog (
        .vdd     (vdd),
        .in      (in),
        .tin     (tin),
        .vb      (vb),
        .tin_sel (tin_sel),
        .gain2   (gain2),
        .atb_sel (atb_sel),
        .out     (out),
        .atb     (atb)
    );

    always #(STEP) tin = VDD / 2 + TONE_AMPLITUDE * $sin(2.0 * PI * TONE_FREQUENCY * 1e-9 * $realtime);

    // ---------------------------------------------------------------- tester timing, ns
    string   timing;
    realtime period;
    realtime lead;          // csn fall to the first rising sclk edge
    realtime lag;           // last rising sclk edge to csn rise
    realtime data_delay;    // sdi change after the falling sclk edge
    bit      idle_high;     // sclk rests high

    task automatic use_timing(input string name);
        timing     = name;
        period     = 100;
        lead       = 50;
        lag        = 50;
        data_delay = 0;
        idle_high  = 0;
        if (name == "frames.py") begin
            lag = 100;
        end else if (name == "fast") begin
            period = 20;
            lead   = 5;
            lag    = 5;
        end else if (name == "idle high") begin
            lead      = 75;
            idle_high = 1;
        end else if (name == "late data") begin
            data_delay = 45;
            lag        = 10;
        end else if (name != "tester") begin
            $fatal(1, "unknown timing %s", name);
        end
        sclk = idle_high;
    endtask

    // ---------------------------------------------------------------- reference
    // The register contents follow from the pins alone. Until a reset or a
    // good frame the register may hold anything, and is not compared.
    logic [3:0]  expected;
    bit          known;
    bit          cut;
    int          clocked;
    logic [63:0] received;
    realtime     last_csn_rise;
    realtime     last_rst_fall;

    always @(negedge csn) begin
        clocked = 0;
        cut     = rst_n !== 1'b1;
    end

    always @(posedge sclk)
        if (csn === 1'b0) begin
            received = {received[62:0], sdi};
            clocked += 1;
        end

    always @(negedge rst_n) begin
        expected   = '0;
        known      = 1;
        cut        = 1;
        last_rst_fall = $realtime;
    end

    always @(posedge csn) begin
        last_csn_rise = $realtime;
        if (rst_n === 1'b1 && !cut && clocked == 8 && received[7:4] == KEY) begin
            expected = received[3:0];
            known    = 1;
        end
    end

    // ---------------------------------------------------------------- checks
    string case_name;
    int    failures;
    event  case_end;

    task automatic fail(input string message);
        failures += 1;
        $display("FAIL %s: %s", case_name, message);
    endtask

    task automatic check(input string what);
        if (known && control !== expected)
            fail($sformatf("%s, control expected %b, seen %b", what, expected, control));
    endtask

    // The register may move only on a rising csn edge or a falling rst_n edge.
    always @(control)
        if ($isunknown(control)) begin
            if (known) fail($sformatf("control unknown (%b) at %0.1f ns", control, $realtime));
        end else if ($realtime != last_csn_rise && $realtime != last_rst_fall)
            fail($sformatf("control moved to %b at %0.1f ns with neither a csn rise nor an rst_n fall",
                           control, $realtime));

    // Each case ends at case_end with the register settled, and the pins stay
    // idle for SETTLE after it.
    task automatic start_case(input string name);
        case_name = name;
    endtask

    task automatic end_case();
        #(SETTLE);
        check("after the case");
        -> case_end;
        if (analog_due()) analog_check();
        #(SETTLE);
    endtask

    // ---------------------------------------------------------------- analog checks
    // The model is driven by the register that the RTL holds and judged
    // against the reference, once for every state first seen at a case end.
    localparam real ANALOG_SETTLE  = 30e3;        // ns
    localparam real STARTUP_SETTLE = 250e3;       // ns
    localparam real SAMPLE         = 5;           // ns
    localparam int  SAMPLES        = 2000;        // ten tone cycles
    localparam real GAIN_TOLERANCE = 0.05;
    localparam real TONE_LEAK      = 0.01;
    localparam real ATB_TOLERANCE  = 1e-3;        // V
    localparam real READ_SCALE     = 1.18;        // s of the datasheet's reading s (rep - det)
    localparam real READ_TOLERANCE = 0.10;

    logic [15:0] reached = '0;
    bit          reached_unknown;
    bit          saw_unknown = 1;

    // An unknown register selects 0.0 in the model's real multiplexers, so it
    // runs open loop from a 0 V input and its detector holds about 125 V.
    // The detector decays over about 20 us, hence the longer settle afterwards.
    always @(control)
        if ($isunknown(control)) saw_unknown = 1;

    function automatic bit analog_due();
        if (!known || $isunknown(expected)) return 0;
        if (!reached[expected]) return 1;
        return $isunknown(control) ? !reached_unknown : !reached[control];
    endfunction

    task automatic analog_check();
        real   phase;
        real   out_cos, out_sin, tin_cos, tin_sin;
        real   level, atb_error, reading;
        real   amplitude, gain, target;
        string bus[4] = '{"the open bus at 0 V", "the detector", "the replica", "vref"};

        reached[expected] = 1'b1;
        if ($isunknown(control)) reached_unknown = 1;
        else                     reached[control] = 1'b1;

        // settle
        #(saw_unknown ? STARTUP_SETTLE : ANALOG_SETTLE);
        saw_unknown = $isunknown(control);

        // single-bin DFT over whole tone cycles, atb against its source
        out_cos   = 0.0;
        out_sin   = 0.0;
        tin_cos   = 0.0;
        tin_sin   = 0.0;
        atb_error = 0.0;
        reading   = 0.0;
        repeat (SAMPLES) begin
            #(SAMPLE);
            phase    = 2.0 * PI * TONE_FREQUENCY * 1e-9 * $realtime;
            out_cos += out * $cos(phase);
            out_sin += out * $sin(phase);
            tin_cos += tin * $cos(phase);
            tin_sin += tin * $sin(phase);

            case (expected[3:2])
                2'b00: level = 0.0;
                2'b01: level = analog.det;
                2'b10: level = analog.detector_rep;
                2'b11: level = analog.vref;
            endcase
            if ($abs(atb - level) > atb_error) atb_error = $abs(atb - level);
            if (READ_SCALE * (analog.detector_rep - atb) > reading)
                reading = READ_SCALE * (analog.detector_rep - atb);
        end
        amplitude = 2.0 / SAMPLES * $sqrt(out_cos ** 2 + out_sin ** 2);
        gain      = $sqrt(out_cos ** 2 + out_sin ** 2) / $sqrt(tin_cos ** 2 + tin_sin ** 2);

        // tone at out
        target = expected[1] ? 2.0 : 1.0;
        if (expected[0] && $abs(gain / target - 1.0) > GAIN_TOLERANCE)
            fail($sformatf("out carries %.3f of the tin tone, expected %0.0f within %0.0f %%",
                           gain, target, 100 * GAIN_TOLERANCE));
        if (!expected[0] && gain > TONE_LEAK)
            fail($sformatf("out carries %.4f of the tin tone, expected below %.2f with tin_sel low",
                           gain, TONE_LEAK));

        // atb
        if (atb_error > ATB_TOLERANCE)
            fail($sformatf("atb %.1f mV away from %s (atb_sel %b expected)",
                           1e3 * atb_error, bus[expected[3:2]], expected[3:2]));
        if (expected[3:2] == 2'b01 && expected[0] &&
            (reading > (1.0 + READ_TOLERANCE) * amplitude || reading < (1.0 - READ_TOLERANCE) * amplitude))
            fail($sformatf("detector reads %.1f mV on atb, out carries %.1f mV",
                           1e3 * reading, 1e3 * amplitude));
    endtask

    // ---------------------------------------------------------------- tester
    task automatic at(input realtime time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    function automatic realtime rise(input realtime start, input int bit_index);
        return start + lead + bit_index * period;
    endfunction

    // Offset from the csn fall that places a reset after the given number of
    // bits, between two rising sclk edges
    function automatic realtime after_bits(input int bits);
        return bits == 0 ? lead / 4 : lead + (bits - 1) * period + period / 8;
    endfunction

    // One csn-low window with the last length bits of bits, MSB first. rst_n
    // is driven low from reset_from to reset_to after the csn fall when
    // reset_to is the later. A negative reset_from leaves rst_n low from
    // before the window.
    task automatic window(input logic [63:0] bits, input int length,
                          input realtime reset_from, input realtime reset_to);
        realtime start;
        realtime csn_rise;

        start    = $realtime;
        csn_rise = length > 0 ? rise(start, length - 1) + lag : start + lead + lag;
        csn      = 1'b0;

        fork
            // sclk
            for (int i = 0; i < length; i++) begin
                if (idle_high) begin
                    at(rise(start, i) - period / 2);
                    sclk = 1'b0;
                    at(rise(start, i));
                    sclk = 1'b1;
                end else begin
                    at(rise(start, i));
                    sclk = 1'b1;
                    at(rise(start, i) + period / 2);
                    sclk = 1'b0;
                end
            end

            // sdi
            for (int i = 0; i < length; i++) begin
                at(rise(start, i) - period / 2 + data_delay);
                sdi = bits[length - 1 - i];
            end

            // csn
            begin
                at(csn_rise);
                csn = 1'b1;
            end

            // rst_n
            if (reset_to > reset_from) begin
                if (reset_from >= 0) begin
                    at(start + reset_from);
                    rst_n = 1'b0;
                end
                at(start + reset_to);
                rst_n = 1'b1;
            end
        join
    endtask

    task automatic frames(input logic [63:0] bits, input int length);
        window(bits, length, 0, 0);
        #(period);
    endtask

    task automatic frame(input logic [7:0] bits);
        frames(bits, 8);
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        #(period / 2);
        check("while rst_n is low");
        rst_n = 1'b1;
        #(period);
    endtask

    task automatic sclk_while_high(input logic [7:0] bits);
        for (int i = 7; i >= 0; i--) begin
            sdi  = bits[i];
            #(period / 2) sclk = ~sclk;
            #(period / 2) sclk = ~sclk;
        end
        #(period);
    endtask

    function automatic string bit_count(input int bits);
        if (bits == 1) return "1 bit";
        return $sformatf("%0d bits", bits);
    endfunction

    // A payload that the register does not hold
    function automatic logic [3:0] other(input int offset);
        return expected + 4'd1 + offset[3:0];
    endfunction

    // ---------------------------------------------------------------- cases
    int          loaded;
    logic [7:0]  target;
    logic [63:0] bits;
    string       timings[5] = '{"tester", "frames.py", "fast", "idle high", "late data"};

    initial begin
        failures      = 0;
        last_csn_rise = -1;
        last_rst_fall = -1;
        known         = 0;
        expected      = 'x;
        use_timing("tester");
        {sclk, sdi, csn, rst_n} = 'x;
        #1;

        // power-up without reset
        start_case("first good frame with no reset ever");
        {sclk, sdi, csn, rst_n} = 4'b0011;
        #(SETTLE);
        frame({KEY, 4'b1101});
        if (!known) fail("the reference took no frame");
        end_case();

        // reset with csn high
        start_case("reset with csn high");
        reset_pulse();
        end_case();

        // exact frames, every payload
        foreach (timings[t]) begin
            use_timing(timings[t]);
            #(SETTLE);
            for (int i = 0; i < 16; i++) begin
                loaded = other(0);
                start_case($sformatf("good frame %b, %s timing", loaded[3:0], timing));
                frame({KEY, loaded[3:0]});
                check("after the frame");
                if (expected !== loaded[3:0]) fail("the reference did not take the frame");
                end_case();
            end
        end

        // wrong keys
        foreach (timings[t]) begin
            use_timing(timings[t]);
            #(SETTLE);
            for (int key = 0; key < 16; key++) begin
                if (key[3:0] == KEY) continue;
                start_case($sformatf("wrong key %b, %s timing", key[3:0], timing));
                frame({key[3:0], other(0)});
                end_case();
            end
        end

        // windows of 0 to 16 bits other than 8
        foreach (timings[t]) begin
            use_timing(timings[t]);
            #(SETTLE);
            for (int length = 0; length <= 16; length++) begin
                if (length == 8) continue;

                // starts as a good frame
                start_case({bit_count(length), ", good frame first, ", timing, " timing"});
                target = {KEY, other(0)};
                bits   = {target, target} >> (length < 8 ? 8 - length : 16 - length);
                frames(bits, length);
                end_case();

                // ends as a good frame, with the shift register primed
                start_case({bit_count(length), ", good frame last, ", timing, " timing"});
                target = {KEY, other(0)};
                if (length < 8) begin
                    bits = {KEY, other(1), 8'(target >> length)};
                    frames(bits, 16);
                    frames(target, length);
                end else begin
                    bits = {8'b0101_0011, target};
                    frames(bits, length);
                end
                end_case();
            end
        end

        // several frames in one window
        use_timing("tester");
        for (int count = 2; count <= 5; count++) begin
            start_case($sformatf("%0d good frames in one window", count));
            bits = '0;
            for (int i = 0; i < count; i++) bits = {bits[55:0], KEY, other(i)};
            frames(bits, 8 * count);
            end_case();
        end

        start_case("good frame then wrong key in one window");
        frames({KEY, other(0), 4'b0101, other(1)}, 16);
        end_case();

        start_case("wrong key then good frame in one window");
        frames({4'b0101, other(0), KEY, other(1)}, 16);
        end_case();

        start_case("good frame, 1 bit, good frame in one window");
        frames({KEY, other(0), 1'b1, KEY, other(1)}, 17);
        end_case();

        // sclk while csn is high
        start_case("good frame clocked with csn high, then csn low with no sclk");
        sclk_while_high({KEY, other(0)});
        frames('0, 0);
        end_case();

        start_case("sclk with csn high, then a good frame");
        sclk_while_high({KEY, other(0)});
        sclk_while_high({KEY, other(1)});
        loaded = other(2);
        frame({KEY, loaded[3:0]});
        if (expected !== loaded[3:0]) fail("the reference did not take the frame");
        end_case();

        start_case("4 bits with csn high, then 4 bits of a frame");
        target = {KEY, other(0)};
        sclk_while_high({4'b0000, target[7:4]});
        frames(target[3:0], 4);
        end_case();

        // csn with no sclk
        start_case("csn low and high with no sclk after a long window");
        frames({KEY, other(1), KEY, other(0)}, 16);
        frames('0, 0);
        frames('0, 0);
        end_case();

        // rst_n pulse in the window
        use_timing("tester");
        for (int cut_at = 0; cut_at <= 8; cut_at++) begin
            start_case({"rst_n pulse after ", bit_count(cut_at), ", then a good frame in the window"});
            frame({KEY, 4'b0110});
            bits = {8'b0110_1001, KEY, other(0)};
            window(bits, cut_at + 8, after_bits(cut_at), after_bits(cut_at) + period / 4);
            #(period);
            end_case();

            start_case({"rst_n pulse after ", bit_count(cut_at), " of a good frame"});
            frame({KEY, 4'b0110});
            window({KEY, other(0)}, 8, after_bits(cut_at), after_bits(cut_at) + period / 4);
            #(period);
            end_case();

            start_case({"good frame in a fresh window after a cut at ", bit_count(cut_at)});
            loaded = other(0);
            frame({KEY, loaded[3:0]});
            if (expected !== loaded[3:0]) fail("the reference did not take the frame");
            end_case();
        end

        start_case("rst_n pulse between the last sclk edge and the csn rise");
        use_timing("frames.py");
        frame({KEY, 4'b0110});
        window({KEY, other(0)}, 8, after_bits(8) + 10, after_bits(8) + 40);
        #(period);
        end_case();

        // rst_n low across the csn edges
        use_timing("tester");
        for (int cut_at = 0; cut_at <= 8; cut_at++) begin
            start_case({"rst_n low from ", bit_count(cut_at), " until after the csn rise"});
            frame({KEY, 4'b0110});
            window({KEY, other(0)}, 8, after_bits(cut_at), after_bits(8) + period);
            check("after rst_n rises");
            #(period);
            end_case();
        end

        start_case("rst_n low through a whole good frame");
        frame({KEY, 4'b0110});
        rst_n = 1'b0;
        #(period);
        window({KEY, other(0)}, 8, -1, after_bits(8) + period);
        #(period);
        end_case();

        start_case("rst_n low across the csn fall, released before the first bit");
        frame({KEY, 4'b0110});
        rst_n = 1'b0;
        #(period);
        window({KEY, other(0)}, 8, -1, lead / 2);
        #(period);
        end_case();

        start_case("rst_n pulse with csn high, then a good frame");
        frame({KEY, 4'b0110});
        reset_pulse();
        loaded = other(0);
        frame({KEY, loaded[3:0]});
        if (expected !== loaded[3:0]) fail("the reference did not take the frame");
        end_case();

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
