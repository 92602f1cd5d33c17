// ============================================================================
// tb_pisfe_channel.sv    known answers for the channel and pixel models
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
    // Known discriminator parameters, as in tests/cases/disc_params_known.txt
    // ------------------------------------------------------------------------

    localparam real V_TRIP     = 10.0e-3;
    localparam real V_RELEASE  = 5.0e-3;
    localparam real DELAY_RISE = 20.0e-9;
    localparam real DELAY_FALL = 30.0e-9;
    localparam real TAU_LOOP   = 20.0e-6;
    localparam real SLEW       = 500.0;       // both directions
    localparam real SLEW_CATCH = 10.0e3;

    // Pixel stimuli. The loop drags the held level by at most SLEW times the
    // 0.3 us that a pulse near the threshold spends below it, 1.5 % of
    // V_TRIP, so the charges either side of the firing charge are 3 % away.
    localparam int  PIXEL_STEPS  = 162000;    // 81 us
    localparam int  TRAIN_STEPS  = 40000;     // 20 us from one event of the train to the next
    localparam int  EVENTS       = 4;
    localparam real SIDE         = 0.03;
    localparam real RELAX_START  = 8.0e-3;    // held level above OUT at time zero
    localparam real RISE_START   = -4.0e-3;
    localparam real CATCH_START  = -30.0e-3;
    localparam int  RELAX_STEPS  = 40000;     // 20 us
    localparam int  CATCH_STEPS  = 2000;      // 1 us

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
    // Pixels
    // ------------------------------------------------------------------------

    localparam int PIXELS = 10;

    // below and above the firing charge, at ITHR 1 uA, 2 uA and with leakage;
    // the train; the held level relaxing down and up, and catching up
    localparam int LOW = 0, HIGH = 1, DOUBLE_LOW = 2, DOUBLE_HIGH = 3, LEAK_LOW = 4,
                   LEAK_HIGH = 5, TRAIN = 6, RELAX = 7, CLIMB = 8, CATCH = 9;

    real  pixel_drawn [PIXELS];
    real  pixel_out   [PIXELS];
    real  pixel_held  [PIXELS];
    logic pixel_hit   [PIXELS];

    /* verilator lint_off UNUSEDSIGNAL */
    real pixel_csaout [PIXELS];
    real pixel_shout  [PIXELS];
    /* verilator lint_on UNUSEDSIGNAL */

    localparam real PIXEL_ITHR  [PIXELS] = '{1.0e-6, 1.0e-6, 2.0e-6, 2.0e-6, 1.0e-6,
                                             1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6};
    localparam real PIXEL_LEAK  [PIXELS] = '{0.0, 0.0, 0.0, 0.0, LEAK, LEAK, 0.0, 0.0, 0.0, 0.0};
    localparam real PIXEL_START [PIXELS] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                             RELAX_START, RISE_START, CATCH_START};

    for (genvar i = 0; i < PIXELS; i++) begin : pixels
        pisfe_pixel #(.ITHR(PIXEL_ITHR[i]), .HELD_START(PIXEL_START[i]), .STEP_NS(STEP_NS)) pixel (
            .q_in(pixel_drawn[i]), .i_leak(PIXEL_LEAK[i]),
            .csaout(pixel_csaout[i]), .shout(pixel_shout[i]), .out(pixel_out[i]),
            .hit(pixel_hit[i]), .held(pixel_held[i]));
    end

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

    // OUT above the held level after time t, from above at time zero, for
    // a loop of slope 1 / TAU_LOOP limited to SLEW: sinh(above / (SLEW
    // TAU_LOOP)) decays as exp(-t / TAU_LOOP)
    function automatic real relaxed(input real above, input real t);
        real scale;
        scale = SLEW * TAU_LOOP;
        return scale * $asinh($sinh(above / scale) * $exp(-t / TAU_LOOP));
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
    // Pixels: firing charge, single hits, HIT delays, freeze and the loop
    // ------------------------------------------------------------------------

    bit pixel_done = 0;

    initial begin
        real threshold, charge [PIXELS], train_charge [EVENTS], excursion, t;
        real held_least, held_most, relax_above, rise_above, catch_rise;
        int  hits [PIXELS], train_hits [EVENTS], tripped_at, risen_at, released_at, fallen_at;
        logic last [PIXELS];

        // standard-pulse charge whose OUT peak is V_TRIP below the idle level
        threshold = V_TRIP * PULSE_CHARGE / (-GAIN_BUFFER * pulse_response(pulse_peaking()));
        charge = '{(1.0 - SIDE) * threshold, (1.0 + SIDE) * threshold,
                   2.0 * (1.0 - SIDE) * threshold, 2.0 * (1.0 + SIDE) * threshold,
                   (1.0 - SIDE) * threshold, (1.0 + SIDE) * threshold, 0.0, 0.0, 0.0, 0.0};
        train_charge = '{2.0 * threshold, 10.0e-15, 50.0e-15, 1000.0e-15};

        for (int i = 0; i < PIXELS; i++) begin
            hits[i] = 0;
            last[i] = 1'b0;
            pixel_drawn[i] = 0.0;
        end
        for (int n = 0; n < EVENTS; n++) train_hits[n] = 0;
        tripped_at = -1;
        risen_at = -1;
        released_at = -1;
        fallen_at = -1;
        held_least = 1.0e30;
        held_most = -1.0e30;
        relax_above = 0.0;
        rise_above = 0.0;
        catch_rise = 0.0;

        #(STEP_NS / 2.0);
        for (int k = 0; k <= PIXEL_STEPS; k++) begin
            for (int i = 0; i < PIXELS; i++) begin
                if (pixel_hit[i] && !last[i]) begin
                    hits[i]++;
                    if (i == TRAIN) train_hits[k / TRAIN_STEPS]++;
                end
                last[i] = pixel_hit[i];
            end

            // delays and freeze on the pulse just above the firing charge
            excursion = pixel_held[HIGH] - pixel_out[HIGH];
            if (tripped_at < 0 && excursion > V_TRIP) tripped_at = k;
            if (risen_at < 0 && pixel_hit[HIGH]) risen_at = k;
            if (risen_at >= 0 && released_at < 0 && excursion < V_RELEASE) released_at = k;
            if (risen_at >= 0 && fallen_at < 0 && !pixel_hit[HIGH]) fallen_at = k;
            if (pixel_hit[HIGH]) begin
                held_least = smaller(held_least, pixel_held[HIGH]);
                held_most  = larger(held_most, pixel_held[HIGH]);
            end

            if (k == 0) catch_rise = pixel_held[CATCH];
            if (k == CATCH_STEPS) catch_rise = pixel_held[CATCH] - catch_rise;
            if (k == RELAX_STEPS) begin
                relax_above = pixel_out[RELAX] - pixel_held[RELAX];
                rise_above  = pixel_out[CLIMB] - pixel_held[CLIMB];
            end

            t = (k + 1 - INJECT_STEP) * STEP_NS * 1.0e-9;
            for (int i = 0; i < TRAIN; i++)
                pixel_drawn[i] = charge[i] * pulse_charge(t);
            pixel_drawn[TRAIN] = 0.0;
            for (int n = 0; n < EVENTS; n++)
                pixel_drawn[TRAIN] += train_charge[n] * pulse_charge(t - n * TRAIN_STEPS * STEP_NS * 1.0e-9);
            #(STEP_NS);
        end

        // firing charge, scaled by ITHR and unmoved by leakage
        compare("hits_below", hits[LOW], 0.0, 0.0);
        compare("hits_above", hits[HIGH], 1.0, 0.0);
        compare("hits_below_ithr2", hits[DOUBLE_LOW], 0.0, 0.0);
        compare("hits_above_ithr2", hits[DOUBLE_HIGH], 1.0, 0.0);
        compare("hits_below_leak", hits[LEAK_LOW], 0.0, 0.0);
        compare("hits_above_leak", hits[LEAK_HIGH], 1.0, 0.0);

        // one HIT an event, up to an overload of 1 pC
        compare("hits_twice", train_hits[0], 1.0, 0.0);
        compare("hits_10fc", train_hits[1], 1.0, 0.0);
        compare("hits_50fc", train_hits[2], 1.0, 0.0);
        compare("hits_1pc", train_hits[3], 1.0, 0.0);
        compare("hits_train", hits[TRAIN], EVENTS, 0.0);

        // logic delays after the trip and the release, and the frozen loop
        compare("hit_rise_delay", (risen_at - tripped_at) * STEP_NS * 1.0e-9, DELAY_RISE, STEP_NS * 1.0e-9);
        compare("hit_fall_delay", (fallen_at - released_at) * STEP_NS * 1.0e-9, DELAY_FALL, STEP_NS * 1.0e-9);
        compare("freeze_drift", held_most - held_least, 0.0, QUIET_TOLERANCE);

        // held level, down and up through the loop, and by the catch-up
        compare("relax_down", relax_above, relaxed(-RELAX_START, RELAX_STEPS * STEP_NS * 1.0e-9), LEVEL_TOLERANCE);
        compare("relax_up", rise_above, relaxed(-RISE_START, RELAX_STEPS * STEP_NS * 1.0e-9), LEVEL_TOLERANCE);
        compare("catch_rise", catch_rise, (SLEW_CATCH + SLEW) * CATCH_STEPS * STEP_NS * 1.0e-9,
                0.05 * SLEW * CATCH_STEPS * STEP_NS * 1.0e-9);
        pixel_done = 1;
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

        wait (pixel_done);
        if (failed > 0)
            $fatal(1, "tb_pisfe_channel: %0d of %0d comparisons failed", failed, compared);
        $display("tb_pisfe_channel: %0d comparisons passed", compared);
        $finish;
    end

endmodule
