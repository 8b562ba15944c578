// Coarse and fine stages as one gain with a single pole and output clipping
`timescale 1ns/1ps

// The pole is solved exactly between events, so the output is right at any instant. We
// still refresh it on a grid half a step off the nanosecond, so that a comparator edge on a
// whole nanosecond reads a value of a known age (half a step) and never races the update.
// While the output is clipped the pole's state stays at the swing, as the op-amp output
// stage saturates, and the output leaves the rail with the pole's time constant.
module gain_stages #(
    parameter real TIME_STEP_NS = 1.0
) (
    input  logic [4:0] coarse_tap,
    input  logic [3:0] fine_tap,
    input  real        vin,
    input  real        tone,
    output real        vout
);

    localparam real PI = 3.141592653589793;

    // Parameters, set by the chain's loader
    real gain [0:19];
    bit  gain_given [0:19];
    real bandwidth_hz;
    real swing_v;
    bit  ready = 1'b0;

    // State
    integer  setting = 0;
    real     gain_db = 0.0;
    real     linear = 1.0;
    real     tau_s = 1.0;
    real     target = 0.0;
    real     settled = 0.0;
    real     held = 0.0;
    realtime last_update = 0.0;

    initial vout = 0.0;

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

    function automatic real clip(input real value);
        if (value > swing_v)
            return swing_v;
        if (value < -swing_v)
            return -swing_v;
        return value;
    endfunction

    // Setting from the tap lines
    // A tap word that is not one-hot leaves the chain at 0 dB (setting -1), so a wrong
    // tap shows up as a large residual, and a bench can count it.
    function automatic integer tap_setting(input logic [4:0] coarse, input logic [3:0] fine);
        integer coarse_index, fine_index;
        coarse_index = one_hot_index(coarse, 5);
        fine_index   = one_hot_index({1'b0, fine}, 4);
        if (coarse_index < 0 || fine_index < 0)
            return -1;
        return 4 * coarse_index + fine_index;
    endfunction

    // Pole output at the present time, then the new target
    task automatic update();
        if (!ready)
            return;
        held = clip(target + (held - target) * $exp(-($realtime - last_update) * 1e-9 / tau_s));
        last_update = $realtime;
        target  = linear * vin;
        settled = clip(target);

        // An unknown state (NaN from unknown DAC lines) takes the settled value once the input is known
        if (held != held)
            held = settled;
        vout = held + tone;
    endtask

    // A setting without its gain in the parameter file ends the run. A tap word that is not
    // one-hot then has no 0 dB gain to fall back on either, and makes the output unknown,
    // which the next valid tap word clears.
    task automatic select_gain();
        integer index;
        setting = tap_setting(coarse_tap, fine_tap);
        index   = (setting < 0) ? 0 : setting;
        if (!gain_given[index]) begin
            if (setting >= 0)
                $fatal(1, "model: GAIN setting %0d selected, and the parameter file gives no gain_%0d",
                       setting, setting);
            linear  = 0.0 / 0.0;
            gain_db = -1.0;
            return;
        end
        linear  = gain[index];
        gain_db = (setting < 0) ? -1.0 : 20.0 * $log10(linear);
    endtask

    // Called by the loader: start settled at the present inputs
    task automatic start();
        tau_s       = 1.0 / (2.0 * PI * bandwidth_hz);
        ready       = 1'b1;
        last_update = $realtime;
        select_gain();
        update();
        held = settled;
        vout = held + tone;
    endtask

    always @(coarse_tap or fine_tap) begin
        if (ready) begin
            update();
            select_gain();
            update();
        end
    end

    always @(vin or tone)
        update();

    initial begin
        #(TIME_STEP_NS / 2);
        forever begin
            update();
            #(TIME_STEP_NS);
        end
    end

endmodule
