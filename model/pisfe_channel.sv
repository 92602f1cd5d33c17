// ============================================================================
// pisfe_channel.sv    real-number model of the pisfe channel
// ============================================================================

`timescale 1ns / 1ps

module pisfe_channel #(
    parameter real   IFB        = 2.0e-6,
    parameter real   IBCSA      = 10.0e-6,
    parameter real   IBSH       = 5.0e-6,
    parameter real   IBBUF      = 2.0e-6,
    parameter real   STEP_NS    = 0.5,
    parameter string PARAM_FILE = ""
) (
    input  real q_in,     // charge drawn from IN since time zero, C
    input  real i_leak,   // detector leakage drawn from IN, A
    output real csaout,   // V
    output real shout,    // V
    output real out       // V
);

    // ------------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------------

    real ifb_fit, ibcsa_fit, ibsh_fit, ibbuf_fit;
    real imin_fit;        // MF current at zero leakage, A
    real n_ut;            // weak-inversion slope n UT, V
    real cf;              // feedback capacitance with its wiring, F
    real tau_csa;         // charge amplifier rise, s
    real n_dc;            // replica current ratio MPZ / MF
    real n_ac;            // replica capacitance ratio CPZ / CF
    real tau_si;          // shaper input pole, s
    real r2;              // shaper feedback resistance, Ohm
    real tau_shaper;      // shaper pole pair time constant, s
    real q_shaper;        // shaper pole pair quality factor
    real tau_shaper3;     // shaper third pole, real, s
    real shout_low;       // SHOUT saturation, V
    real shout_high;
    real gain_buffer;     // OUT / SHOUT
    real out_low;         // OUT floor, V
    real csaout_idle;     // idle levels at zero leakage, V
    real shout_idle;
    real out_idle;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam int COUNT = 22;

    localparam string NAMES [COUNT] = '{
        "ifb", "ibcsa", "ibsh", "ibbuf", "imin", "n_ut", "cf", "tau_csa",
        "n_replica_dc", "n_replica_ac", "tau_si", "r2", "tau_shaper", "q_shaper",
        "tau_shaper3", "shout_low", "shout_high", "gain_buffer", "out_low", "csaout_idle",
        "shout_idle", "out_idle"
    };

    task automatic load_parameters();
        string path;
        string names[];
        real   values[];

        // copied name by name, since Verilator 5.032 cannot pass a fixed
        // array where the task takes a dynamic one
        names = new[COUNT];
        foreach (NAMES[i])
            names[i] = NAMES[i];
        pisfe_params::load("pisfe_channel", "pisfe_params", PARAM_FILE, names, path, values);

        ifb_fit     = values[0];
        ibcsa_fit   = values[1];
        ibsh_fit    = values[2];
        ibbuf_fit   = values[3];
        imin_fit    = values[4];
        n_ut        = values[5];
        cf          = values[6];
        tau_csa     = values[7];
        n_dc        = values[8];
        n_ac        = values[9];
        tau_si      = values[10];
        r2          = values[11];
        tau_shaper  = values[12];
        q_shaper    = values[13];
        tau_shaper3 = values[14];
        shout_low   = values[15];
        shout_high  = values[16];
        gain_buffer = values[17];
        out_low     = values[18];
        csaout_idle = values[19];
        shout_idle  = values[20];
        out_idle    = values[21];

        // every entry up to gain_buffer but the SHOUT limits is positive
        for (int i = 0; i < 18; i++)
            if (i != 15 && i != 16 && values[i] <= 0.0)
                $fatal(1, "pisfe_channel: %s: %s must be positive", path, NAMES[i]);
        if (!(shout_low < shout_idle && shout_idle < shout_high && out_low < out_idle))
            $fatal(1, "pisfe_channel: %s: idle levels lie outside the saturation limits", path);

        // IBCSA, IBSH and IBBUF set gains that the file holds at one bias only
        if (!pisfe_params::near(IBCSA, ibcsa_fit) || !pisfe_params::near(IBSH, ibsh_fit)
            || !pisfe_params::near(IBBUF, ibbuf_fit))
            $fatal(1, "pisfe_channel: %s was taken at other IBCSA, IBSH or IBBUF", path);
    endtask

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real imin;            // mirror output, IFB / ratio
    real i_collected;     // current the amplifier has drawn through CF and MF, A
    real v_feedback;      // Vgs of MF above its level at Imin, V
    real i_si;            // replica current into SI, lagged, A
    real i_sh;            // SI current behind the shaper's third pole, A
    real y, z;            // shaper output and tau_shaper times its slope, V
    real q_last;
    real step;            // s

    // trapezoidal shaper step, set once
    real a11, a12, a21, a22, b1, b2;

    function automatic real lag(input real state, input real target, input real tau);
        return target + (state - target) * $exp(-step / tau);
    endfunction

    // ------------------------------------------------------------------------
    // One time step
    // ------------------------------------------------------------------------

    task automatic advance();
        real i_target, drive, gate, u, u_end, decay, dv, i_mf, i_replica, y_next, z_next;

        // charge amplifier rise
        i_target    = (q_in - q_last) / step + i_leak;
        q_last      = q_in;
        i_collected = lag(i_collected, i_target, tau_csa);

        // CF dv/dt = Imin + I - Imin exp(v / n UT), integrated exactly for a
        // current held over the step: u = exp(-v / n UT) is linear in time
        drive = (imin + i_collected) / cf;
        gate  = imin / cf;
        u     = $exp(-v_feedback / n_ut);
        decay = drive * step / n_ut;
        if (decay > 1.0e-9 || decay < -1.0e-9)
            u_end = gate / drive + (u - gate / drive) * $exp(-decay);
        else
            u_end = u + gate * step / n_ut;
        dv         = -n_ut * $ln(u_end) - v_feedback;
        v_feedback = v_feedback + dv;
        i_mf       = imin + i_collected - cf * dv / step;

        // replica: N times the MF current and N times the CF current into SI,
        // less N Imin from the mirror
        i_replica = n_ac * cf * dv / step + n_dc * (i_mf - imin);
        i_si      = lag(i_si, i_replica, tau_si);

        // shaper: its third pole, then the pair tau^2 y'' + (tau / Q) y' + y = -R2 i_sh
        i_sh   = lag(i_sh, i_si, tau_shaper3);
        y_next = a11 * y + a12 * z + b1 * i_sh;
        z_next = a21 * y + a22 * z + b2 * i_sh;
        y = y_next;
        z = z_next;
        update_outputs();
    endtask

    task automatic update_outputs();
        if (shout_idle + y < shout_low) begin
            y = shout_low - shout_idle;
            z = 0.0;
        end else if (shout_idle + y > shout_high) begin
            y = shout_high - shout_idle;
            z = 0.0;
        end

        csaout = csaout_idle + v_feedback;
        shout  = shout_idle + y;
        out    = out_idle + gain_buffer * y;
        if (out < out_low) out = out_low;
    endtask

    // ------------------------------------------------------------------------
    // Start at the idle point of the present leakage
    // ------------------------------------------------------------------------

    initial begin
        real h, m11, m12, m21, m22, det, n11, n12, n21, n22;

        load_parameters();
        step = STEP_NS * 1.0e-9;
        imin = imin_fit * IFB / ifb_fit;

        // x' = A x + B u with x = (y, z), A = [0 1; -1 -1/Q] / tau,
        // B = (0, -R2 / tau); trapezoidal rule x+ = M^-1 (N x + h B u)
        h   = step / tau_shaper;
        m11 = 1.0;      m12 = -h / 2.0;
        m21 = h / 2.0;  m22 = 1.0 + h / (2.0 * q_shaper);
        n11 = 1.0;      n12 = h / 2.0;
        n21 = -h / 2.0; n22 = 1.0 - h / (2.0 * q_shaper);
        det = m11 * m22 - m12 * m21;
        a11 = ( m22 * n11 - m12 * n21) / det;
        a12 = ( m22 * n12 - m12 * n22) / det;
        a21 = (-m21 * n11 + m11 * n21) / det;
        a22 = (-m21 * n12 + m11 * n22) / det;
        b1  = ( -m12 * (-h * r2)) / det;
        b2  = (  m11 * (-h * r2)) / det;

        // The start point waits a quarter step, so that a driver setting
        // i_leak at time zero is seen whatever the order of initial blocks.
        csaout = csaout_idle;
        shout  = shout_idle;
        out    = out_idle;
        #(STEP_NS / 4.0);
        if (i_leak <= -imin)
            $fatal(1, "pisfe_channel: a leakage of %g A into IN leaves MF without current", -i_leak);
        q_last      = q_in;
        i_collected = i_leak;
        v_feedback  = n_ut * $ln(1.0 + i_leak / imin);
        i_si        = n_dc * i_leak;
        i_sh        = i_si;
        y           = -r2 * i_si;
        z           = 0.0;
        update_outputs();

        #(STEP_NS * 3.0 / 4.0);
        forever begin
            advance();
            #(STEP_NS);
        end
    end

endmodule
