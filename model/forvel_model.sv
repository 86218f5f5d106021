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
    real c_ff, c_tap, c_channel, g_channel;           // tap node capacitances
    real r_vref, l_vref, r_vref_shunt;                // follower output impedance
    real a0_open, r_out, f_unity, t_zero;             // amplifier, t_zero < 0 for a zero in the right half-plane
    real f_input, f_highpass;                         // ahead of the loop
    real detector_scale, detector_rep, detector_decay_ns;

    // ---------------------------------------------------------------- state
    real vref, vbp, g_n, g_p, g_element, a0;
    real hp_b0, hp_b1, hp_a1, hp_state;               // input coupling
    real in_b0, in_b1, in_a1, in_state;               // input pole
    real amp_b0, amp_b1, amp_a1, amp_state;           // amplifier
    real fb_b0, fb_b1, fb_b2, fb_a1, fb_a2, fb_state1, fb_state2;   // feedback network
    real hold, envelope, det;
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

    // (a0 + a1 s)(b0 + b1 s)
    task automatic product(input real a0, a1, b0, b1, output real p0, p1, p2);
        p0 = a0 * b0;
        p1 = a0 * b1 + a1 * b0;
        p2 = a1 * b1;
    endtask

    // bilinear transform of (n0 + n1 s)/(d0 + d1 s)
    task automatic bilinear1(input real n0, n1, d0, d1, output real b0, b1, a1);
        real c, norm;
        c    = 2.0 / (STEP_NS * 1e-9);
        norm = d0 + d1 * c;
        b0   = (n0 + n1 * c) / norm;
        b1   = (n0 - n1 * c) / norm;
        a1   = (d0 - d1 * c) / norm;
    endtask

    // bilinear transform of (n0 + n1 s + n2 s^2)/(d0 + d1 s + d2 s^2)
    task automatic bilinear2(input real n0, n1, n2, d0, d1, d2, output real b0, b1, b2, a1, a2);
        real c, norm;
        c    = 2.0 / (STEP_NS * 1e-9);
        norm = d0 + d1 * c + d2 * c * c;
        b0   = (n0 + n1 * c + n2 * c * c) / norm;
        b1   = 2.0 * (n0 - n2 * c * c) / norm;
        b2   = (n0 - n1 * c + n2 * c * c) / norm;
        a1   = 2.0 * (d0 - d2 * c * c) / norm;
        a2   = (d0 - d1 * c + d2 * c * c) / norm;
    endtask

    // Each block is a rational function of s: the coupling high-pass and the
    // input pole ahead of the loop, the amplifier a0 (1 + s t_zero) /
    // (1 + s/w1), and the feedback network from out to the M2 gate. In that
    // network the element returns through the follower's impedance
    // Z = r_vref_shunt || (r_vref + s l_vref), which also carries the gain-2
    // divider's current, so vref moves with the signal.
    task automatic update;
        real g, rho, y_divider, c_t, z_dc, g_return, load;
        real nz0, nz1, dz0, dz1, k0, k1, t0, t1, f0, f1;
        real d0, d1, d2, x0, x1, x2, n0, n1, n2;

        vref      = vref_ratio * vdd;
        g_n       = conductance(vb - vref, n_beta, n_vt, n_slope, n_theta);
        g_p       = servo(g_n);
        g_element = g_n + g_p;
        vbp       = pmos_gate(g_p);

        // ahead of the loop
        bilinear1(0.0, 1.0, 2.0 * PI * f_highpass, 1.0, hp_b0, hp_b1, hp_a1);
        bilinear1(1.0, 0.0, 1.0, 1.0 / (2.0 * PI * f_input), in_b0, in_b1, in_a1);

        // follower impedance Z = nz / dz
        nz0 = r_vref_shunt * r_vref;
        nz1 = r_vref_shunt * l_vref;
        dz0 = r_vref_shunt + r_vref;
        dz1 = l_vref;

        // admittances at the tap and vref nodes
        g         = g_element;
        y_divider = 1.0 / (r1_prime + r2_prime);
        c_t       = c_tap + c_channel * g / (g + g_channel);
        f0        = 1.0 / r1;                      // R1 with Cff, F
        f1        = c_ff;
        t0        = f0 + g;                        // all of the tap, T
        t1        = c_ff + c_t;
        k0        = dz0 + nz0 * (g + y_divider);   // vref node times dz, K
        k1        = dz1 + nz1 * (g + y_divider);

        // common denominator D = K T - g^2 nz
        product(k0, k1, t0, t1, d0, d1, d2);
        d0 = d0 - g * g * nz0;
        d1 = d1 - g * g * nz1;

        // tap over out, F K + g y_divider nz
        product(f0, f1, k0, k1, n0, n1, n2);
        n0 = n0 + g * y_divider * nz0;
        n1 = n1 + g * y_divider * nz1;

        // gain-2 tap over out, rho + (1 - rho) vref/out, vref/out = nz (g F + y_divider T) / D
        if (gain2 === 1'b1) begin
            rho = r2_prime / (r1_prime + r2_prime);
            product(nz0, nz1, g * f0 + y_divider * t0, g * f1 + y_divider * t1, x0, x1, x2);
            n0 = rho * d0 + (1.0 - rho) * x0;
            n1 = rho * d1 + (1.0 - rho) * x1;
            n2 = rho * d2 + (1.0 - rho) * x2;
        end
        bilinear2(n0, n1, n2, d0, d1, d2, fb_b0, fb_b1, fb_b2, fb_a1, fb_a2);

        // amplifier, DC gain under its load
        z_dc     = nz0 / dz0;
        g_return = g / (1.0 + g * z_dc);
        load     = 1.0 / (1.0 / r_load + y_divider + g_return / (1.0 + r1 * g_return));
        a0       = a0_open * load / (load + r_out);
        bilinear1(a0, a0 * t_zero, 1.0, a0 / (2.0 * PI * f_unity), amp_b0, amp_b1, amp_a1);

        hold = $exp(-STEP_NS / detector_decay_ns);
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
            if (name == "vref_ratio")               vref_ratio = value;
            else if (name == "n_beta")              n_beta = value;
            else if (name == "n_vt")                n_vt = value;
            else if (name == "n_slope")             n_slope = value;
            else if (name == "n_theta")             n_theta = value;
            else if (name == "p_beta")              p_beta = value;
            else if (name == "p_vt")                p_vt = value;
            else if (name == "p_slope")             p_slope = value;
            else if (name == "p_theta")             p_theta = value;
            else if (name == "servo_ratio")         servo_ratio = value;
            else if (name == "servo_limit")         servo_limit = value;
            else if (name == "servo_knee")          servo_knee = value;
            else if (name == "r1")                  r1 = value;
            else if (name == "r1_prime")            r1_prime = value;
            else if (name == "r2_prime")            r2_prime = value;
            else if (name == "r_load")              r_load = value;
            else if (name == "c_ff")                c_ff = value;
            else if (name == "c_tap")               c_tap = value;
            else if (name == "c_channel")           c_channel = value;
            else if (name == "g_channel")           g_channel = value;
            else if (name == "r_vref")              r_vref = value;
            else if (name == "l_vref")              l_vref = value;
            else if (name == "r_vref_shunt")        r_vref_shunt = value;
            else if (name == "a0_open")             a0_open = value;
            else if (name == "r_out")               r_out = value;
            else if (name == "f_unity")             f_unity = value;
            else if (name == "t_zero")              t_zero = value;
            else if (name == "f_input")             f_input = value;
            else if (name == "f_highpass")          f_highpass = value;
            else if (name == "detector_scale")      detector_scale = value;
            else if (name == "detector_rep")        detector_rep = value;
            else if (name == "detector_decay_ns")   detector_decay_ns = value;
            else $fatal(1, "unknown parameter %0s in %0s", name, path);
        end
        $fclose(file);
        if (count != 32) $fatal(1, "%0s holds %0d of the 32 parameters", path, count);

        hp_state = 0.0; in_state = 0.0; amp_state = 0.0; fb_state1 = 0.0; fb_state2 = 0.0;
        envelope = 0.0;
        update();
        out = vref;
        forever #(STEP_NS) advance();
    end

    always @(vb, gain2, vdd) if (vref_ratio > 0.0) update();

    // ---------------------------------------------------------------- time step
    // Each block is a transposed direct form II section. The loop is closed
    // within the step: out follows from the amplifier's and the feedback
    // network's direct terms and their states.
    task automatic advance;
        real source, coupled, driven, y, fed, error;

        // An unknown select bit counts as 0, as the bridges of the whole-circuit
        // testbench show it. The coupling capacitor starts charged to the
        // first input level.
        source = tin_sel === 1'b1 ? tin : in;
        if (!started) begin
            hp_state = -hp_b0 * source;
            started  = 1'b1;
        end

        // input coupling
        coupled  = hp_b0 * source + hp_state;
        hp_state = hp_b1 * source - hp_a1 * coupled;

        // input pole
        driven   = in_b0 * coupled + in_state;
        in_state = in_b1 * coupled - in_a1 * driven;

        // closed loop
        y         = (amp_b0 * (driven - fb_state1) + amp_state) / (1.0 + amp_b0 * fb_b0);
        fed       = fb_b0 * y + fb_state1;
        error     = driven - fed;
        amp_state = amp_b1 * error - amp_a1 * y;
        fb_state1 = fb_b1 * y - fb_a1 * fed + fb_state2;
        fb_state2 = fb_b2 * y - fb_a2 * fed;
        out       = vref + y;

        // peak detector against its replica, read as s (rep - det)
        // The PMOS follower holds the lowest point of the output.
        envelope = (-y > envelope) ? -y : envelope * hold;
        det      = detector_rep - envelope / detector_scale;

        case (atb_sel)
            2'b01:   atb = det;
            2'b10:   atb = detector_rep;
            2'b11:   atb = vref;
            default: atb = 0.0;
        endcase
    endtask

endmodule
