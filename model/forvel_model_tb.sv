// ------------------------------------------------------------------------
// forvel_model_tb.sv   model gain at each setting of a point list
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module forvel_model_tb;

    localparam real PI        = 3.141592653589793;
    localparam real AMPLITUDE = 0.01;
    localparam real STEP_NS   = 0.2;

    real        vdd, in, tin, vb, out, atb;
    logic       tin_sel, gain2;
    logic [1:0] atb_sel;

    forvel_model #(.STEP_NS(STEP_NS)) dut (.*);

    // ---------------------------------------------------------------- tone and readout
    // Each tone starts at its peak, where the coupling high-pass is already
    // in its steady state, so that only the loop has to settle. It settles
    // for whole cycles of at least 1 us, then one DFT bin is taken over two
    // windows of whole cycles, each at least 1 us and four cycles long. The
    // later window gives the gain. The earlier window's gain and the later
    // window's mean show whether the point had settled.
    task automatic measure(input real frequency, output real gain, output real early, output real offset);
        real period_ns, settle_ns, window_ns, time_ns, angle, sine, cosine, mean;
        real re_in[2], im_in[2], re_out[2], im_out[2];
        integer cycles, window, samples;

        period_ns = 1e9 / frequency;
        settle_ns = $ceil(1000.0 / period_ns) * period_ns;
        cycles    = $rtoi($ceil(frequency * 1e-6));
        if (cycles < 4) cycles = 4;
        window_ns = cycles * period_ns;
        for (int index = 0; index < 2; index++) begin
            re_in[index] = 0.0; im_in[index] = 0.0; re_out[index] = 0.0; im_out[index] = 0.0;
        end
        mean    = 0.0;
        samples = 0;
        time_ns = 0.0;
        while (time_ns < settle_ns + 2.0 * window_ns) begin
            angle  = 2.0 * PI * frequency * time_ns * 1e-9;
            sine   = $sin(angle);
            cosine = $cos(angle);
            in     = vdd / 2.0 + AMPLITUDE * cosine;
            tin    = in;
            #(STEP_NS);
            time_ns += STEP_NS;
            if (time_ns > settle_ns) begin
                window = time_ns > settle_ns + window_ns ? 1 : 0;
                re_in[window]  += AMPLITUDE * cosine * cosine;
                im_in[window]  += AMPLITUDE * cosine * sine;
                re_out[window] += (out - dut.vref) * cosine;
                im_out[window] += (out - dut.vref) * sine;
                if (window == 1) begin
                    mean += out - dut.vref;
                    samples++;
                end
            end
        end
        gain   = $sqrt(re_out[1] ** 2 + im_out[1] ** 2) / $sqrt(re_in[1] ** 2 + im_in[1] ** 2);
        early  = $sqrt(re_out[0] ** 2 + im_out[0] ** 2) / $sqrt(re_in[0] ** 2 + im_in[0] ** 2);
        offset = mean / samples / (2.0 / samples * $sqrt(re_out[1] ** 2 + im_out[1] ** 2));
    endtask

    // ---------------------------------------------------------------- points
    // Each line of +points=FILE: vdd vb gain2 tin_sel frequency. The inputs
    // start each point at mid-rail, so that the coupling capacitor holds its
    // charge.
    initial begin
        string path;
        integer file, index, g2, ts;
        real frequency, gain, early, offset;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        atb_sel = 2'b00;
        index = 0;
        vb = 0.0; tin_sel = 0; gain2 = 0;
        while ($fscanf(file, "%f %f %d %d %f\n", vdd, vb, g2, ts, frequency) == 5) begin
            index++;
            in      = vdd / 2.0;
            tin     = vdd / 2.0;
            gain2   = g2[0];
            tin_sel = ts[0];
            #(STEP_NS);
            measure(frequency, gain, early, offset);
            $display("model_gain_%0d = %.6e", index, gain);
            $display("model_early_%0d = %.6e", index, early);
            $display("model_offset_%0d = %.6e", index, offset);
        end
        $fclose(file);
        if (index == 0) $fatal(1, "%0s holds no point", path);
        $finish;
    end

endmodule
