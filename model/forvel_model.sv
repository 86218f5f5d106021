// ------------------------------------------------------------------------
// forvel_model.sv   real-number model of the Forvel analog path
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module forvel_model #(
    parameter real STEP_NS = 0.05
) (
    input  real        vdd,
    input  real        in,
    input  real        tin,
    input  real        vb,
    input  logic       tin_sel,
    input  logic       gain2,
    input  logic [1:0] atb_sel,
    output real        out,
    output real        atb
);

    localparam real PI = 3.141592653589793;

    // ---------------------------------------------------------------- parameters
    // Fitted at one corner by scripts/model.py and read from the file named
    // by +forvel_parameters=FILE. Conductances in S, voltages in V.
    real vref_ratio;                                  // vref / vdd
    real n_beta, n_vt, n_slope, n_theta;              // element NMOS, against vb - vref
    real p_beta, p_vt, p_slope, p_theta;              // element PMOS, against vref - vbp
    real servo_ratio, servo_limit, servo_knee;        // balance servo
    real r1, r1_prime, r2_prime, r_load;              // attenuator, gain-2 divider, load
    real a0_open, r_out, f_unity, f_second;           // amplifier, open loop
    real f_highpass;                                  // input coupling
    real r_vref;                                      // follower output resistance at 1 MHz
    real detector_scale, detector_rep, detector_decay_ns;

    // ---------------------------------------------------------------- state
    real vref, vbp, g_n, g_p, g_element, g_return, beta, a0, f_first;
    real gain_dc, f_pole, q_pole;
    real b0, b1, b2, a1, a2;
    real x1, x2, y1, y2, hp_in1, hp_out1;
    real envelope, det;
    logic started = 1'b0;

    // ---------------------------------------------------------------- equations
    function automatic real softplus(input real x);
        return x > 30.0 ? x : $ln(1.0 + $exp(x));
    endfunction

    function automatic real sigmoid(input real x);
        return 1.0 / (1.0 + $exp(x < -60.0 ? 60.0 : -x));
    endfunction

    // triode channel conductance at zero drain-source voltage
    function automatic real conductance(input real v, input real beta_, input real vt,
                                        input real slope, input real theta);
        real x, overdrive;
        x         = (v - vt) / slope;
        overdrive = slope * softplus(x);
        return beta_ * overdrive * sigmoid(x) / (1.0 + theta * overdrive);
    endfunction

    // The servo copies the NMOS conductance to the PMOS until vbp nears its
    // rail, where the PMOS conductance levels off at servo_limit.
    function automatic real servo(input real g);
        real copy;
        copy = servo_ratio * g;
        return copy / ((1.0 + (copy / servo_limit) ** servo_knee) ** (1.0 / servo_knee));
    endfunction

    // vbp from the PMOS law, for observation only
    function automatic real pmos_gate(input real g);
        real low, high, middle;
        low  = -0.5;
        high = 2.0;
        repeat (50) begin
            middle = 0.5 * (low + high);
            if (conductance(middle, p_beta, p_vt, p_slope, p_theta) > g) high = middle;
            else                                                          low  = middle;
        end
        return vref - 0.5 * (low + high);
    endfunction

    // Closed loop of a two-pole amplifier A0 / ((1 + s/p1)(1 + s/p2)) with
    // feedback beta: gain A0/(1 + beta A0), pole frequency
    // sqrt(p1 p2 (1 + beta A0)) and Q = f_pole / (p1 + p2).
    task automatic update;
        real load, c, w0;

        vref      = vref_ratio * vdd;
        g_n       = conductance(vb - vref, n_beta, n_vt, n_slope, n_theta);
        g_p       = servo(g_n);
        g_element = g_n + g_p;
        vbp       = pmos_gate(g_p);

        // the element returns its current through the follower's resistance
        g_return = g_element / (1.0 + g_element * r_vref);

        beta = gain2 === 1'b1 ? (r2_prime + r_vref) / (r1_prime + r2_prime + r_vref) : 1.0 / (1.0 + r1 * g_return);
        load = 1.0 / (1.0 / r_load + 1.0 / (r1_prime + r2_prime) + g_return / (1.0 + r1 * g_return));
        a0   = a0_open * load / (load + r_out);

        f_first = f_unity / a0;
        gain_dc = a0 / (1.0 + beta * a0);
        f_pole  = $sqrt(f_first * f_second * (1.0 + beta * a0));
        q_pole  = f_pole / (f_first + f_second);

        // bilinear transform, warped at the pole frequency
        w0 = 2.0 * PI * f_pole;
        c  = w0 / $tan(w0 * STEP_NS * 0.5e-9);
        b0 = gain_dc * w0 * w0 / (c * c + c * w0 / q_pole + w0 * w0);
        b1 = 2.0 * b0;
        b2 = b0;
        a1 = 2.0 * (w0 * w0 - c * c) / (c * c + c * w0 / q_pole + w0 * w0);
        a2 = (c * c - c * w0 / q_pole + w0 * w0) / (c * c + c * w0 / q_pole + w0 * w0);
    endtask

    // ---------------------------------------------------------------- parameter file
    initial begin
        string path, name, line;
        integer file, count, fields;
        real value;

        if (!$value$plusargs("forvel_parameters=%s", path)) $fatal(1, "no +forvel_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        count = 0;
        // Lines starting with # are comments. Icarus has no case on strings,
        // hence the chain.
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2) $fatal(1, "unreadable line in %0s: %0s", path, line);
            count++;
            if (name == "vref_ratio")        vref_ratio = value;
            else if (name == "n_beta")       n_beta = value;
            else if (name == "n_vt")         n_vt = value;
            else if (name == "n_slope")      n_slope = value;
            else if (name == "n_theta")      n_theta = value;
            else if (name == "p_beta")       p_beta = value;
            else if (name == "p_vt")         p_vt = value;
            else if (name == "p_slope")      p_slope = value;
            else if (name == "p_theta")      p_theta = value;
            else if (name == "servo_ratio")  servo_ratio = value;
            else if (name == "servo_limit")  servo_limit = value;
            else if (name == "servo_knee")   servo_knee = value;
            else if (name == "r1")           r1 = value;
            else if (name == "r1_prime")     r1_prime = value;
            else if (name == "r2_prime")     r2_prime = value;
            else if (name == "r_load")       r_load = value;
            else if (name == "a0_open")      a0_open = value;
            else if (name == "r_out")        r_out = value;
            else if (name == "f_unity")      f_unity = value;
            else if (name == "f_second")     f_second = value;
            else if (name == "f_highpass")   f_highpass = value;
            else if (name == "r_vref")       r_vref = value;
            else if (name == "detector_scale") detector_scale = value;
            else if (name == "detector_rep") detector_rep = value;
            else if (name == "detector_decay_ns") detector_decay_ns = value;
            else $fatal(1, "unknown parameter %0s in %0s", name, path);
        end
        $fclose(file);
        if (count != 25) $fatal(1, "%0s holds %0d of the 25 parameters", path, count);

        x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
        hp_in1 = 0.0; hp_out1 = 0.0; envelope = 0.0;
        update();
        out = vref;
        forever #(STEP_NS) advance();
    end

    always @(vb, gain2, vdd) if (vref_ratio > 0.0) update();

    // ---------------------------------------------------------------- time step
    task automatic advance;
        real source, coupled, y, c;

        // input coupling, first-order high-pass
        // An unknown select bit counts as 0, as the bridges of the whole-circuit
        // testbench show it. The coupling capacitor starts charged to the
        // first input level.
        source = tin_sel === 1'b1 ? tin : in;
        if (!started) begin
            hp_in1  = source;
            started = 1'b1;
        end
        c       = 2.0 / (STEP_NS * 1e-9);
        coupled = (c * (source - hp_in1) - (2.0 * PI * f_highpass - c) * hp_out1) / (c + 2.0 * PI * f_highpass);
        hp_in1  = source;
        hp_out1 = coupled;

        // closed loop
        y  = b0 * coupled + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2;
        x2 = x1;
        x1 = coupled;
        y2 = y1;
        y1 = y;
        out = vref + y;

        // peak detector against its replica, read as s (rep - det)
        // The PMOS follower holds the lowest point of the output.
        envelope = (-y > envelope) ? -y : envelope * $exp(-STEP_NS / detector_decay_ns);
        det      = detector_rep - envelope / detector_scale;

        case (atb_sel)
            2'b01:   atb = det;
            2'b10:   atb = detector_rep;
            2'b11:   atb = vref;
            default: atb = 0.0;
        endcase
    endtask

endmodule
