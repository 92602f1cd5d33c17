// ============================================================================
// pisfe_disc.sv    real-number model of the leakage-tracking discriminator
// ============================================================================

`timescale 1ns / 1ps

module pisfe_disc #(
    parameter real   ITHR       = 1.0e-6,
    parameter real   IBDISC     = 1.0e-6,
    parameter real   HELD_START = 0.0,      // held level above OUT at time zero, V
    parameter real   STEP_NS    = 0.5,
    parameter string PARAM_FILE = ""
) (
    input  real  out,     // channel output, V
    output logic hit,
    output real  held     // OUT level at which the loop is balanced, V
);

    // ------------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------------

    real ithr_fit, ibdisc_fit;
    real v_trip;          // static trip, excursion of OUT below the held level, V
    real v_release;       // static release, V
    real tau_preamp;      // preamplifier lag, s
    real delay_rise;      // comparator and HIT driver, s
    real delay_fall;
    real tau_loop;        // small-signal time constant of the held level, s
    real slew_down;       // loop slew limits, V/s
    real slew_up;
    real catch_level;     // OUT above the held level where the catch-up starts, V
    real catch_span;      // and the further rise that gives it its full slew, V
    real slew_catch;      // V/s
    real hold_after;      // freeze kept after HIT falls, s
    real freeze_max;      // longest freeze, s

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam int COUNT = 15;

    localparam string NAMES [COUNT] = '{
        "ithr", "ibdisc", "v_trip", "v_release", "tau_preamp", "delay_rise",
        "delay_fall", "tau_loop", "slew_down", "slew_up", "catch_level", "catch_span",
        "slew_catch", "hold_after", "freeze_max"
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
        pisfe_params::load("pisfe_disc", "pisfe_disc_params", PARAM_FILE, names, path, values);

        ithr_fit   = values[0];
        ibdisc_fit = values[1];
        v_trip     = values[2];
        v_release  = values[3];
        tau_preamp = values[4];
        delay_rise = values[5];
        delay_fall = values[6];
        tau_loop   = values[7];
        slew_down  = values[8];
        slew_up    = values[9];
        catch_level = values[10];
        catch_span  = values[11];
        slew_catch  = values[12];
        hold_after  = values[13];
        freeze_max  = values[14];

        for (int i = 0; i < COUNT; i++)
            if (i != 5 && i != 6 && values[i] <= 0.0)
                $fatal(1, "pisfe_disc: %s: %s must be positive", path, NAMES[i]);
        if (delay_rise < 0.0 || delay_fall < 0.0)
            $fatal(1, "pisfe_disc: %s: a logic delay is negative", path);
        if (v_release >= v_trip)
            $fatal(1, "pisfe_disc: %s: v_release must lie below v_trip", path);
        if (hold_after >= freeze_max)
            $fatal(1, "pisfe_disc: %s: hold_after must be shorter than freeze_max", path);
        if (v_trip > 0.2 || catch_level + catch_span > 0.2)
            $fatal(1, "pisfe_disc: %s: a level above 0.2 V is out of range", path);
        if (tau_preamp > 1.0e-6 || delay_rise > 1.0e-6 || delay_fall > 1.0e-6 || tau_loop > 1.0e-3
            || freeze_max > 1.0e-3)
            $fatal(1, "pisfe_disc: %s: a time is out of range", path);

        // IBDISC sets the speeds that the file holds at one bias only
        if (!pisfe_params::near(IBDISC, ibdisc_fit))
            $fatal(1, "pisfe_disc: %s was taken at another IBDISC", path);
        if (ITHR < 0.4e-6 || ITHR > 4.0e-6)
            $fatal(1, "pisfe_disc: ITHR of %g A lies outside 0.4 to 4 uA", ITHR);
    endtask

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real step;            // s
    real now;             // time of the present step, s
    real scale;           // ITHR / ithr_fit
    real sensed;          // excursion below the held level after the preamplifier, V
    bit  tripped;
    bit  holding;         // HIT, or less than hold_after since it fell
    real hit_fell;        // s
    real hold_since;      // s

    // HIT edges waiting out the logic delay
    real edge_time[$];
    bit  edge_level[$];

    function automatic real lag(input real state, input real target, input real tau);
        return target + (state - target) * $exp(-step / tau);
    endfunction

    // OTA-like loop: tau_loop for small steps, limited to its slew
    function automatic real loop_rate(input real above);
        real slew;
        slew = above > 0.0 ? slew_up : slew_down;
        return slew * $tanh(above / (slew * tau_loop));
    endfunction

    function automatic real catch_rate(input real above);
        if (above <= catch_level) return 0.0;
        if (above >= catch_level + catch_span) return slew_catch;
        return slew_catch * (above - catch_level) / catch_span;
    endfunction

    // ------------------------------------------------------------------------
    // One time step
    // ------------------------------------------------------------------------

    task automatic advance();
        real above, rate;
        bit  frozen;

        now = now + step;

        // preamplifier
        sensed = lag(sensed, held - out, tau_preamp);

        // comparator with hysteresis, then the logic delay
        if (!tripped && sensed > scale * v_trip) begin
            tripped = 1;
            edge_time.push_back(now + delay_rise);
            edge_level.push_back(1'b1);
        end else if (tripped && sensed < scale * v_release) begin
            tripped = 0;
            edge_time.push_back(now + delay_fall);
            edge_level.push_back(1'b0);
        end
        while (edge_time.size() > 0 && edge_time[0] <= now + 0.01 * step) begin
            if (hit && !edge_level[0]) hit_fell = now;
            hit = edge_level[0];
            void'(edge_time.pop_front());
            void'(edge_level.pop_front());
        end

        // freeze: HIT and hold_after beyond it, ended by its timer
        if (!holding && (hit || now - hit_fell < hold_after)) hold_since = now;
        holding = hit || now - hit_fell < hold_after;
        frozen  = holding && now - hold_since < freeze_max;

        // held level: the loop unless frozen, and the catch-up after power-up
        above = out - held;
        rate  = frozen ? 0.0 : loop_rate(above);
        held  = held + (rate + catch_rate(above)) * step;
    endtask

    // ------------------------------------------------------------------------
    // Start from the channel's idle point
    // ------------------------------------------------------------------------

    // The channel sets its idle point a quarter step in and steps at whole
    // steps. The discriminator starts three eighths of a step in and steps a
    // whole step apart from there, so it always reads the OUT of the channel
    // step just taken.
    initial begin
        hit  = 1'b0;
        held = 0.0;
        load_parameters();
        step  = STEP_NS * 1.0e-9;
        scale = ITHR / ithr_fit;

        #(STEP_NS * 3.0 / 8.0);
        now        = 0.0;
        held       = out + HELD_START;
        sensed     = held - out;
        tripped    = 0;
        holding    = 0;
        hit_fell   = -1.0;
        hold_since = -1.0;

        forever begin
            #(STEP_NS);
            advance();
        end
    end

endmodule
