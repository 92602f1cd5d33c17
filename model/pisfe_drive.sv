// ============================================================================
// pisfe_drive.sv    test-charge pulse trains into the channel or pixel model
// ============================================================================

`timescale 1ns / 1ps

module pisfe_drive #(
    parameter bit  DISC       = 0,          // drive the pixel and dump HIT and the held level
    parameter real ITHR       = 1.0e-6,
    parameter real HELD_START = 0.0,
    parameter real STEP_NS    = 0.5
);

    // test charge of the testbenches: 2 ns rise and 50 ns decay into 5 fF
    localparam real RISE_NS  = 2.0;
    localparam real DECAY_NS = 50.0;
    localparam real CTEST    = 5.0e-15;

    real  q_in, i_leak, csaout, shout, out, held;
    logic hit;
    real  charge_fc, leak_na, period_ns, start_ns, length_ns, sample_ns;
    int   pulses;
    string dump;

    if (DISC) begin : pixel
        pisfe_pixel #(.ITHR(ITHR), .HELD_START(HELD_START), .STEP_NS(STEP_NS)) dut (
            .q_in   (q_in),
            .i_leak (i_leak),
            .csaout (csaout),
            .shout  (shout),
            .out    (out),
            .hit    (hit),
            .held   (held)
        );
    end else begin : channel
        pisfe_channel #(.STEP_NS(STEP_NS)) dut (
            .q_in   (q_in),
            .i_leak (i_leak),
            .csaout (csaout),
            .shout  (shout),
            .out    (out)
        );

        // no discriminator: HIT and the held level stay out of the dump
        assign hit  = 1'b0;
        assign held = 0.0;
    end

    function automatic real pulse_charge(input real t_ns);
        if (t_ns <= 0.0) return 0.0;
        return 1.0 - (DECAY_NS * $exp(-t_ns / DECAY_NS) - RISE_NS * $exp(-t_ns / RISE_NS))
                     / (DECAY_NS - RISE_NS);
    endfunction

    function automatic real drawn(input real t_ns);
        real total;
        total = 0.0;
        for (int k = 0; k < pulses; k++)
            total += pulse_charge(t_ns - start_ns - k * period_ns);
        return total * charge_fc * 1.0e-15;
    endfunction

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        int handle;
        longint every;
        real t_ns;

        charge_fc = 5.0;
        leak_na   = 0.0;
        pulses    = 1;
        period_ns = 1000.0;
        start_ns  = 200.0;
        length_ns = 3000.0;
        sample_ns = 1.0;
        dump      = "pisfe_drive.txt";
        void'($value$plusargs("charge_fc=%g", charge_fc));
        void'($value$plusargs("leak_na=%g", leak_na));
        void'($value$plusargs("pulses=%d", pulses));
        void'($value$plusargs("period_ns=%g", period_ns));
        void'($value$plusargs("start_ns=%g", start_ns));
        void'($value$plusargs("length_ns=%g", length_ns));
        void'($value$plusargs("sample_ns=%g", sample_ns));
        void'($value$plusargs("dump=%s", dump));
        if (pulses < 0 || period_ns <= 0.0 || length_ns <= start_ns || sample_ns < STEP_NS)
            $fatal(1, "pisfe_drive: bad pulse train or sampling");

        q_in   = 0.0;
        i_leak = leak_na * 1.0e-9;
        handle = $fopen(dump, "w");
        if (handle == 0) $fatal(1, "pisfe_drive: cannot write %s", dump);
        $fwrite(handle, "time out drive csaout shout");
        if (DISC) $fwrite(handle, " hit held");
        $fwrite(handle, "\n");

        // The model steps at whole multiples of STEP_NS. Half a step later its
        // outputs are written and the charge of its next step is set.
        every = longint'(sample_ns / STEP_NS);
        #(STEP_NS / 2.0);
        for (longint k = 0; k * STEP_NS <= length_ns; k++) begin
            t_ns = k * STEP_NS;
            if (k % every == 0) begin
                $fwrite(handle, "%.6e %.9e %.9e %.9e %.9e",
                        t_ns * 1.0e-9, out, -drawn(t_ns) / CTEST, csaout, shout);
                if (DISC) $fwrite(handle, " %0d %.9e", hit, held);
                $fwrite(handle, "\n");
            end
            q_in = drawn(t_ns + STEP_NS);
            #(STEP_NS);
        end
        $fclose(handle);
        $finish;
    end

endmodule
