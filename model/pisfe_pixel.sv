// ============================================================================
// pisfe_pixel.sv    channel and discriminator models as one pixel
// ============================================================================

`timescale 1ns / 1ps

module pisfe_pixel #(
    parameter real   IFB             = 2.0e-6,
    parameter real   IBCSA           = 10.0e-6,
    parameter real   IBSH            = 5.0e-6,
    parameter real   IBBUF           = 2.0e-6,
    parameter real   ITHR            = 1.0e-6,
    parameter real   IBDISC          = 1.0e-6,
    parameter real   HELD_START      = 0.0,
    parameter real   STEP_NS         = 0.5,
    parameter string PARAM_FILE      = "",
    parameter string DISC_PARAM_FILE = ""
) (
    input  real  q_in,     // charge drawn from IN since time zero, C
    input  real  i_leak,   // detector leakage drawn from IN, A
    output real  csaout,   // V
    output real  shout,    // V
    output real  out,      // V
    output logic hit,
    output real  held      // V
);

    pisfe_channel #(
        .IFB(IFB), .IBCSA(IBCSA), .IBSH(IBSH), .IBBUF(IBBUF),
        .STEP_NS(STEP_NS), .PARAM_FILE(PARAM_FILE)
    ) channel (
        .q_in(q_in), .i_leak(i_leak), .csaout(csaout), .shout(shout), .out(out));

    pisfe_disc #(
        .ITHR(ITHR), .IBDISC(IBDISC), .HELD_START(HELD_START),
        .STEP_NS(STEP_NS), .PARAM_FILE(DISC_PARAM_FILE)
    ) disc (
        .out(out), .hit(hit), .held(held));

endmodule
