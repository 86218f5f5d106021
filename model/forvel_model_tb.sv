// ------------------------------------------------------------------------
// forvel_model_tb.sv   model gain at each setting of a point list
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module forvel_model_tb;

    localparam real PI        = 3.141592653589793;
    localparam real AMPLITUDE = 0.01;
    localparam real STEP_NS   = 0.1;

    real        vdd, in, tin, vb, out, atb;
    logic       tin_sel, gain2;
    logic [1:0] atb_sel;

    forvel_model #(.STEP_NS(STEP_NS)) dut (.*);

    // ---------------------------------------------------------------- tone and readout
    // Each point runs long enough for the input coupling to settle, then
    // takes one DFT bin over whole cycles of the tone.
    task automatic measure(input real frequency, output real gain, output real phase_deg);
        real period_ns, settle_ns, time_ns, re_in, im_in, re_out, im_out, angle;
        integer samples, cycles;

        period_ns = 1e9 / frequency;
        settle_ns = 12000.0 > 20.0 * period_ns ? 12000.0 : 20.0 * period_ns;
        cycles    = frequency > 1e6 ? 20 : 4;
        re_in = 0.0; im_in = 0.0; re_out = 0.0; im_out = 0.0;
        samples = 0;
        time_ns = 0.0;
        while (time_ns < settle_ns + cycles * period_ns) begin
            angle = 2.0 * PI * frequency * time_ns * 1e-9;
            in    = vdd / 2.0 + AMPLITUDE * $sin(angle);
            tin   = vdd / 2.0 + AMPLITUDE * $sin(angle);
            #(STEP_NS);
            time_ns += STEP_NS;
            if (time_ns > settle_ns) begin
                re_in  += (in - vdd / 2.0) * $cos(angle);
                im_in  += (in - vdd / 2.0) * $sin(angle);
                re_out += (out - dut.vref) * $cos(angle);
                im_out += (out - dut.vref) * $sin(angle);
                samples++;
            end
        end
        gain      = $sqrt(re_out * re_out + im_out * im_out) / $sqrt(re_in * re_in + im_in * im_in);
        phase_deg = ($atan2(re_out, im_out) - $atan2(re_in, im_in)) * 180.0 / PI;
    endtask

    // ---------------------------------------------------------------- points
    // Each line of +points=FILE: vdd vb gain2 tin_sel frequency
    initial begin
        string path;
        integer file, index, g2, ts;
        real frequency, gain, phase_deg;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        atb_sel = 2'b00;
        index = 0;
        in = 0.6; tin = 0.6; vdd = 1.2; vb = 0.0; tin_sel = 0; gain2 = 0;
        while ($fscanf(file, "%f %f %d %d %f\n", vdd, vb, g2, ts, frequency) == 5) begin
            index++;
            gain2   = g2[0];
            tin_sel = ts[0];
            #(STEP_NS);
            measure(frequency, gain, phase_deg);
            $display("model_gain_%0d = %.6e", index, gain);
            $display("model_phase_%0d = %.3f", index, phase_deg);
            $display("model_pole_%0d = %.6e", index, dut.f_pole);
            $display("model_q_%0d = %.4f", index, dut.q_pole);
        end
        $fclose(file);
        if (index == 0) $fatal(1, "%0s holds no point", path);
        $finish;
    end

endmodule
