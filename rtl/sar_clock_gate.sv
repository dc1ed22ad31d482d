// ==========================================================================
// sar_clock_gate.sv    latch-based clock gate
// ==========================================================================

// Behavioural stand-in for sky130_fd_sc_hd__dlclkp, to which the flow maps
// this module. The enable is latched while the clock is low, so gclk never
// carries a short pulse.
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;

endmodule
