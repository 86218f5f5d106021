// ------------------------------------------------------------------------
// forvel_ctl_reset_tb.sv   unknown outputs of the serial port after reset
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module forvel_ctl_reset_tb;

    localparam logic [3:0] KEY    = 4'b1010;
    localparam realtime    PERIOD = 100;
    localparam int         SEED   = 20261;

    // ---------------------------------------------------------------- devices
    // Both share the tester pins. held has rst_n low from power-up, late
    // powers up with rst_n high and its state unknown.
    logic       sclk;
    logic       sdi;
    logic       csn;
    logic       rst_n_held;
    logic       rst_n_late;
    wire  [3:0] held;
    wire  [3:0] late;

    forvel_ctl dut_held (
        .sclk    (sclk),
        .sdi     (sdi),
        .csn     (csn),
        .rst_n   (rst_n_held),
        .tin_sel (held[0]),
        .gain2   (held[1]),
        .atb_sel (held[3:2])
    );

    forvel_ctl dut_late (
        .sclk    (sclk),
        .sdi     (sdi),
        .csn     (csn),
        .rst_n   (rst_n_late),
        .tin_sel (late[0]),
        .gain2   (late[1]),
        .atb_sel (late[3:2])
    );

    // ---------------------------------------------------------------- checks
    int    unknown_outputs;
    string names[4] = '{"tin_sel", "gain2", "atb_sel[0]", "atb_sel[1]"};

    task automatic check_outputs(input string device, input logic [3:0] outputs, input string when);
        for (int i = 0; i < 4; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs += 1;
                $display("UNKNOWN %s %s is %b %s", device, names[i], outputs[i], when);
            end
    endtask

    task automatic check_both(input string when);
        check_outputs("held", held, when);
        check_outputs("late", late, when);
    endtask

    function automatic string bit_count(input int bits);
        if (bits == 1) return "1 bit";
        return $sformatf("%0d bits", bits);
    endfunction

    // ---------------------------------------------------------------- tester
    task automatic clock_bits(input logic [31:0] bits, input int length);
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            #(PERIOD / 2) sclk = 1'b1;
            #(PERIOD / 2) sclk = 1'b0;
        end
    endtask

    task automatic window(input logic [31:0] bits, input int length);
        csn = 1'b0;
        clock_bits(bits, length);
        #(PERIOD / 2) csn = 1'b1;
        #(PERIOD);
    endtask

    // rst_n of both devices low for the given time, checked while low and
    // after it rises
    task automatic reset_pulse(input realtime width, input string when);
        {rst_n_held, rst_n_late} = 2'b00;
        #(width);
        check_both({"while rst_n is low ", when});
        {rst_n_held, rst_n_late} = 2'b11;
        #(PERIOD);
        check_both({"after rst_n rises ", when});
    endtask

    // ---------------------------------------------------------------- sequence
    int          seed;
    int          length;
    logic [31:0] bits;

    initial begin
        unknown_outputs = 0;
        seed            = SEED;
        {sclk, sdi, csn, rst_n_held, rst_n_late} = 'x;
        #1;

        // power-up, held in reset, the tester pins still undriven
        {rst_n_held, rst_n_late} = 2'b01;
        #(PERIOD);
        check_outputs("held", held, "after power-up with rst_n low");

        // first reset of late, whose state is unknown
        {sclk, sdi, csn} = 3'b001;
        #(PERIOD);
        rst_n_late = 1'b0;
        #(PERIOD);
        check_outputs("late", late, "while rst_n is low from the unknown power-up state");
        rst_n_late = 1'b1;
        #(PERIOD);
        check_outputs("late", late, "after rst_n rises from the unknown power-up state");
        check_outputs("held", held, "with rst_n low");

        // frames in reset
        window({KEY, 4'b1111}, 8);
        check_outputs("held", held, "after a good frame with rst_n low");
        window({KEY, 4'b0110, KEY, 4'b1001}, 16);
        clock_bits({KEY, 4'b0101}, 8);
        check_outputs("held", held, "after sclk with csn high and rst_n low");
        csn = 1'b0;
        clock_bits({KEY, 4'b0011}, 8);
        check_outputs("held", held, "with csn low and rst_n low");
        rst_n_held = 1'b1;
        #(PERIOD);
        csn = 1'b1;
        #(PERIOD);
        check_outputs("held", held, "after rst_n rises");

        reset_pulse(PERIOD, "with csn high");

        // after every payload
        for (int payload = 0; payload < 16; payload++) begin
            window({KEY, payload[3:0]}, 8);
            reset_pulse(PERIOD, $sformatf("after payload %b", payload[3:0]));
        end

        // in and across a csn-low window
        for (int bits_before = 0; bits_before <= 12; bits_before++) begin
            csn = 1'b0;
            clock_bits({KEY, 4'b1111, KEY, 4'b0111}, bits_before);
            reset_pulse(PERIOD / 4, {"with csn low after ", bit_count(bits_before)});
            clock_bits({KEY, 4'b1011}, 8);
            #(PERIOD / 2) csn = 1'b1;
            #(PERIOD);
            check_both({"after the window cut at ", bit_count(bits_before)});
        end

        csn = 1'b0;
        clock_bits({KEY, 4'b1101}, 8);
        {rst_n_held, rst_n_late} = 2'b00;
        #(PERIOD / 2) csn = 1'b1;
        #(PERIOD / 2);
        check_both("with rst_n low across the csn rise");
        {rst_n_held, rst_n_late} = 2'b11;
        #(PERIOD);
        check_both("after rst_n rises past the csn rise");

        // after random windows, with a short pulse at a random point
        for (int trial = 0; trial < 64; trial++) begin
            length = $unsigned($random(seed)) % 25;
            bits   = $random(seed);
            if (trial % 2 == 0 && length >= 8) bits[length - 1 -: 4] = KEY;
            window(bits, length);
            csn = $random(seed);
            clock_bits($random(seed), $unsigned($random(seed)) % 5);
            reset_pulse(PERIOD / 10 + $unsigned($random(seed)) % 100,
                        $sformatf("in random trial %0d", trial));
            #(PERIOD / 2) csn = 1'b1;
            #(PERIOD);
            check_both($sformatf("after random trial %0d", trial));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
