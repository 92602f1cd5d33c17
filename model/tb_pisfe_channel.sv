// ============================================================================
// tb_pisfe_channel.sv    known answers for the channel model
// ============================================================================

`timescale 1ns / 1ps

module tb_pisfe_channel;

    // ------------------------------------------------------------------------
    // Known parameters, as in tests/cases/model_params_known.txt
    // ------------------------------------------------------------------------

    localparam real IMIN        = 200.0e-12;
    localparam real N_UT        = 35.0e-3;
    localparam real CF          = 100.0e-15;
    localparam real N_REPLICA   = 10.0;
    localparam real R2          = 1.0e6;
    localparam real TAU         = 100.0e-9;
    localparam real GAIN_BUFFER = 0.9;
    localparam real CSAOUT_IDLE = 0.8;
    localparam real SHOUT_IDLE  = 1.2;
    localparam real OUT_IDLE    = 0.6;

    // ------------------------------------------------------------------------
    // Stimuli and bounds
    // ------------------------------------------------------------------------

    localparam real STEP_NS      = 0.5;
    localparam real FINE_STEP_NS = 0.05;
    localparam int  RUN_STEPS    = 40000;     // 20 us
    localparam int  INJECT_STEP  = 2000;      // 1 us
    localparam int  SETTLE_STEPS = 40;        // CSAOUT read 20 ns after the charge
    localparam int  POINTS       = 2001;      // 1 us of samples after injection
    localparam int  FINE_RATIO   = 10;
    localparam int  FINE_INJECT  = INJECT_STEP * FINE_RATIO;

    localparam real CHARGE       = 1.0e-15;   // instant charge
    localparam real PULSE_CHARGE = 5.0e-15;   // standard pulse
    localparam real RISE         = 2.0e-9;
    localparam real DECAY        = 50.0e-9;
    localparam real LEAK         = 10.0e-9;

    // The lags of 10 ps settle within a step, so the pulse answers hold to
    // far better than these tolerances. A tenth of a step is kept for the
    // peaking times. The step error with the tt parameter file is 1.3e-4 %,
    // near a hundred times below its bound.
    localparam real LEVEL_TOLERANCE = 1.0e-6;    // V
    localparam real QUIET_TOLERANCE = 1.0e-12;   // V
    localparam real PEAK_TOLERANCE  = 1.0e-4;    // relative
    localparam real TIME_TOLERANCE  = 0.05e-9;   // s
    localparam real STEP_ERROR_PCT  = 0.01;

    localparam real E = 2.718281828459045;

    // ------------------------------------------------------------------------
    // Channels
    // ------------------------------------------------------------------------

    real instant_drawn  = 0.0;
    real standard_drawn = 0.0;
    real fine_drawn     = 0.0;

    real quiet_csaout, quiet_shout, quiet_out;
    real instant_csaout, instant_out;
    real leak_csaout, leak_out;
    real standard_out, fine_out;

    /* verilator lint_off UNUSEDSIGNAL */
    real instant_shout, leak_shout, standard_csaout, standard_shout, fine_csaout, fine_shout;
    /* verilator lint_on UNUSEDSIGNAL */

    pisfe_channel #(.STEP_NS(STEP_NS)) quiet (
        .q_in(0.0), .i_leak(0.0),
        .csaout(quiet_csaout), .shout(quiet_shout), .out(quiet_out));

    pisfe_channel #(.STEP_NS(STEP_NS)) instant (
        .q_in(instant_drawn), .i_leak(0.0),
        .csaout(instant_csaout), .shout(instant_shout), .out(instant_out));

    // The leakage is a constant on the port rather than a variable set by an
    // initial block, so the model reads it when it sets its starting point.
    pisfe_channel #(.STEP_NS(STEP_NS)) leak (
        .q_in(0.0), .i_leak(LEAK),
        .csaout(leak_csaout), .shout(leak_shout), .out(leak_out));

    pisfe_channel #(.STEP_NS(STEP_NS)) standard (
        .q_in(standard_drawn), .i_leak(0.0),
        .csaout(standard_csaout), .shout(standard_shout), .out(standard_out));

    pisfe_channel #(.STEP_NS(FINE_STEP_NS)) fine (
        .q_in(fine_drawn), .i_leak(0.0),
        .csaout(fine_csaout), .shout(fine_shout), .out(fine_out));

    // ------------------------------------------------------------------------
    // Closed forms
    // ------------------------------------------------------------------------

    // fraction of the standard charge drawn by t (s)
    function automatic real pulse_charge(input real t);
        if (t <= 0.0) return 0.0;
        return 1.0 - (DECAY * $exp(-t / DECAY) - RISE * $exp(-t / RISE)) / (DECAY - RISE);
    endfunction

    // exp(-t/T) convolved with t exp(-t/TAU). The exp(-t/T) exp(-k t) product
    // is written as exp(-t/TAU), so that T much shorter than TAU stays finite.
    function automatic real convolved(input real t, input real time_constant);
        real k;
        k = 1.0 / TAU - 1.0 / time_constant;
        return ($exp(-t / time_constant) - $exp(-t / TAU) * (1.0 + k * t)) / (k * k);
    endfunction

    // SHOUT excursion of the standard pulse into the critically damped pair
    function automatic real pulse_response(input real t);
        return -N_REPLICA * R2 * PULSE_CHARGE / (TAU * TAU * (DECAY - RISE))
               * (convolved(t, DECAY) - convolved(t, RISE));
    endfunction

    // The slope of g_T is t exp(-t/TAU) - g_T / T, so the response peaks
    // where g_DECAY / DECAY equals g_RISE / RISE.
    function automatic real pulse_peaking();
        real low, high, middle;
        low  = 0.5 * TAU;
        high = 4.0 * TAU;
        middle = 0.0;
        repeat (100) begin
            middle = 0.5 * (low + high);
            if (convolved(middle, DECAY) / DECAY < convolved(middle, RISE) / RISE)
                low = middle;
            else
                high = middle;
        end
        return middle;
    endfunction

    // ------------------------------------------------------------------------
    // Measurements
    // ------------------------------------------------------------------------

    // most negative sample, refined by a parabola through its neighbours
    task automatic find_peak(input real samples[], input real step, output real amplitude,
                             output real at);
        int  lowest;
        real earlier, later, curvature, offset;

        lowest = 1;
        for (int i = 1; i < samples.size() - 1; i++)
            if (samples[i] < samples[lowest]) lowest = i;
        earlier   = samples[lowest - 1];
        later     = samples[lowest + 1];
        curvature = earlier - 2.0 * samples[lowest] + later;
        offset    = curvature > 0.0 ? 0.5 * (earlier - later) / curvature : 0.0;
        amplitude = samples[lowest] - 0.25 * (earlier - later) * offset;
        at        = (lowest + offset) * step;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic real smaller(input real a, input real b);
        return a < b ? a : b;
    endfunction

    int compared = 0;
    int failed   = 0;

    task automatic compare(input string name, input real model, input real expected,
                           input real tolerance);
        compared++;
        $display("compared: %s model=%.6e expected=%.6e tolerance=%.3e",
                 name, model, expected, tolerance);
        if (!(model - expected <= tolerance && expected - model <= tolerance)) begin
            failed++;
            $display("tb_pisfe_channel: %s is off by %.3e", name, model - expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Fine channel
    // ------------------------------------------------------------------------

    real fine_samples[];

    // Every input is set half a step after a model step, which takes it as
    // the charge drawn up to its next step.
    initial begin
        fine_samples = new[(POINTS - 1) * FINE_RATIO + 1];
        #(FINE_STEP_NS / 2.0);
        for (int k = 0; k < FINE_INJECT + fine_samples.size(); k++) begin
            if (k >= FINE_INJECT) fine_samples[k - FINE_INJECT] = fine_out - OUT_IDLE;
            fine_drawn = PULSE_CHARGE * pulse_charge((k + 1 - FINE_INJECT) * FINE_STEP_NS * 1.0e-9);
            #(FINE_STEP_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Coarse channels and the comparisons
    // ------------------------------------------------------------------------

    real instant_samples[];
    real standard_samples[];

    initial begin
        real quiet_csaout_worst, quiet_shout_worst, quiet_out_worst;
        real csaout_least, csaout_most, out_least, out_most;
        real settled, droop, amplitude, at, fine_amplitude, fine_at, peaking;

        instant_samples  = new[POINTS];
        standard_samples = new[POINTS];
        quiet_csaout_worst = 0.0;
        quiet_shout_worst  = 0.0;
        quiet_out_worst    = 0.0;
        settled            = 0.0;

        #(STEP_NS / 2.0);
        csaout_least = leak_csaout;
        csaout_most  = leak_csaout;
        out_least    = leak_out;
        out_most     = leak_out;
        for (int k = 0; k <= RUN_STEPS; k++) begin
            quiet_csaout_worst = larger(quiet_csaout_worst, magnitude(quiet_csaout - CSAOUT_IDLE));
            quiet_shout_worst  = larger(quiet_shout_worst, magnitude(quiet_shout - SHOUT_IDLE));
            quiet_out_worst    = larger(quiet_out_worst, magnitude(quiet_out - OUT_IDLE));

            csaout_least = smaller(csaout_least, leak_csaout);
            csaout_most  = larger(csaout_most, leak_csaout);
            out_least    = smaller(out_least, leak_out);
            out_most     = larger(out_most, leak_out);

            if (k - INJECT_STEP >= 0 && k - INJECT_STEP < POINTS) begin
                instant_samples[k - INJECT_STEP]  = instant_out - OUT_IDLE;
                standard_samples[k - INJECT_STEP] = standard_out - OUT_IDLE;
            end
            if (k == INJECT_STEP + SETTLE_STEPS) settled = instant_csaout - CSAOUT_IDLE;

            instant_drawn  = k + 1 > INJECT_STEP ? CHARGE : 0.0;
            standard_drawn = PULSE_CHARGE * pulse_charge((k + 1 - INJECT_STEP) * STEP_NS * 1.0e-9);
            #(STEP_NS);
        end

        // Charge step at CSAOUT. MF discharges CF with at most Imin (exp(Q / CF
        // n UT) - 1), its current at the top of the step, so that current over
        // the settling time bounds the droop.
        droop = IMIN * ($exp(CHARGE / CF / N_UT) - 1.0) / CF * SETTLE_STEPS * STEP_NS * 1.0e-9;
        compare("step_csaout", settled, CHARGE / CF, droop);

        // leakage
        compare("leak_csaout", leak_csaout - CSAOUT_IDLE, N_UT * $ln(1.0 + LEAK / IMIN), LEVEL_TOLERANCE);
        compare("leak_out", leak_out - OUT_IDLE, -GAIN_BUFFER * R2 * N_REPLICA * LEAK, LEVEL_TOLERANCE);
        compare("leak_csaout_drift", csaout_most - csaout_least, 0.0, LEVEL_TOLERANCE);
        compare("leak_out_drift", out_most - out_least, 0.0, LEVEL_TOLERANCE);

        // instant charge, timed from the middle of the step that takes it
        find_peak(instant_samples, STEP_NS * 1.0e-9, amplitude, at);
        compare("instant_peak", amplitude, -GAIN_BUFFER * N_REPLICA * R2 * CHARGE / (E * TAU),
                PEAK_TOLERANCE * GAIN_BUFFER * N_REPLICA * R2 * CHARGE / (E * TAU));
        compare("instant_peaking", at - 0.5 * STEP_NS * 1.0e-9, TAU, TIME_TOLERANCE);

        // standard pulse
        peaking = pulse_peaking();
        find_peak(standard_samples, STEP_NS * 1.0e-9, amplitude, at);
        find_peak(fine_samples, FINE_STEP_NS * 1.0e-9, fine_amplitude, fine_at);
        compare("standard_peak", fine_amplitude, GAIN_BUFFER * pulse_response(peaking),
                -PEAK_TOLERANCE * GAIN_BUFFER * pulse_response(peaking));
        compare("standard_peaking", at, peaking, TIME_TOLERANCE);
        compare("standard_peaking_fine", fine_at, peaking, TIME_TOLERANCE);

        // zero input
        compare("quiet_csaout", quiet_csaout_worst, 0.0, QUIET_TOLERANCE);
        compare("quiet_shout", quiet_shout_worst, 0.0, QUIET_TOLERANCE);
        compare("quiet_out", quiet_out_worst, 0.0, QUIET_TOLERANCE);

        // time step
        compare("step_error_pct", 100.0 * magnitude(amplitude / fine_amplitude - 1.0), 0.0, STEP_ERROR_PCT);

        if (failed > 0)
            $fatal(1, "tb_pisfe_channel: %0d of %0d comparisons failed", failed, compared);
        $display("tb_pisfe_channel: %0d comparisons passed", compared);
        $finish;
    end

endmodule
