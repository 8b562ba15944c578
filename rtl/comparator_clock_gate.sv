// Latch-based clock gate for the comparator clock
`timescale 1ns/1ps

// The enable changes just after a rising edge, so it is latched while the clock is low
// and the gated clock never carries a runt pulse.
module comparator_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clock
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clock = clk & enable_latched;

endmodule
