// Behavioural stand-in for the PGA chain, offset DAC and comparator
`timescale 1ns/1ps

module chain_standin #(
    parameter real LSB_INPUT     = 72.2e-6,
    parameter real SETTLE_TAU_NS = 84.0,
    parameter real COMP_DELAY_NS = 5.0
) (
    input  logic       clk,
    input  logic       enable,
    input  logic [9:0] code,
    input  logic [4:0] coarse_tap,
    input  logic [3:0] fine_tap,
    output logic       comp
);

    // Set by the testbench
    real    input_offset      = 0.0;
    real    comparator_offset = 0.0;
    real    noise_sigma       = 0.0;
    integer noise_seed        = 11;

    real     gain_db;
    real     target;
    real     start_value;
    realtime change_time;
    integer  tap_faults;
    integer  decisions;

    initial begin
        comp        = 1'b0;
        target      = 0.0;
        start_value = 0.0;
        change_time = 0.0;
        tap_faults  = 0;
        decisions   = 0;
    end

    function automatic integer one_hot_index(input logic [4:0] lines, input integer width);
        integer index;
        index = -1;
        for (int i = 0; i < width; i++) begin
            if (lines[i] === 1'b1) begin
                if (index >= 0)
                    return -1;
                index = i;
            end else if (lines[i] !== 1'b0) begin
                return -1;
            end
        end
        return index;
    endfunction

    // A tap word that is not one-hot leaves the chain at 0 dB, so a wrong tap
    // shows up as a large residual as well as in tap_faults.
    function automatic real chain_gain_db(input logic [4:0] coarse, input logic [3:0] fine);
        integer coarse_index, fine_index;
        coarse_index = one_hot_index(coarse, 5);
        fine_index   = one_hot_index({1'b0, fine}, 4);
        if (coarse_index < 0 || fine_index < 0)
            return -1.0;
        return 8.0 * coarse_index + 2.0 * fine_index;
    endfunction

    function automatic real dac_input(input logic [9:0] value);
        return (real'(value) - 511.5) * LSB_INPUT;
    endfunction

    function automatic real output_at(input realtime now);
        return target + (start_value - target) * $exp(-(now - change_time) / SETTLE_TAU_NS);
    endfunction

    function automatic real gain_linear();
        return (gain_db < 0.0) ? 1.0 : 10.0 ** (gain_db / 20.0);
    endfunction

    // Settled output
    always @(code or coarse_tap or fine_tap or input_offset) begin
        start_value = output_at($realtime);
        change_time = $realtime;
        gain_db     = chain_gain_db(coarse_tap, fine_tap);
        target      = gain_linear() * (input_offset + dac_input(code));
    end

    // Comparator decision
    // Tap words are judged here, at the decision, because the decoder passes
    // through other words within one time step. A decision taken with the latch
    // held in reset comes out unknown, so a count that uses one turns the code unknown.
    always @(posedge clk) begin
        real noise;
        real decided;
        if (gain_db < 0.0)
            tap_faults = tap_faults + 1;
        noise   = (noise_sigma > 0.0) ? noise_sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
        decided = output_at($realtime) + comparator_offset + noise;
        if (enable === 1'b1) begin
            decisions = decisions + 1;
            comp <= #(COMP_DELAY_NS) (decided > 0.0);
        end else
            comp <= #(COMP_DELAY_NS) 1'bx;
    end

endmodule
