// Real-number chain: input, offset DAC, gain stages and comparator, with the parameter loader
`timescale 1ns/1ps

module cahpga_chain #(
    parameter real TIME_STEP_NS = 1.0
) (
    input  logic [14:0] thermometer_msb,
    input  logic [6:0]  thermometer_mid,
    input  logic [2:0]  binary_lsb,
    input  logic [4:0]  coarse_tap,
    input  logic [3:0]  fine_tap,
    input  logic        comparator_clock,
    input  logic        comparator_enable,
    output logic        comp,
    output real         vout
);

    localparam integer PARAMETER_COUNT = 50;

    real source_v;
    real tone_v;
    real vdac_v;
    real stage_input_v;

    assign stage_input_v = source_v + vdac_v;

    input_source #(.TIME_STEP_NS(TIME_STEP_NS)) source (
        .vin  (source_v),
        .tone (tone_v)
    );

    offset_dac dac (
        .thermometer_msb (thermometer_msb),
        .thermometer_mid (thermometer_mid),
        .binary_lsb      (binary_lsb),
        .vdac            (vdac_v)
    );

    gain_stages #(.TIME_STEP_NS(TIME_STEP_NS)) stages (
        .coarse_tap (coarse_tap),
        .fine_tap   (fine_tap),
        .vin        (stage_input_v),
        .tone       (tone_v),
        .vout       (vout)
    );

    comparator comparator (
        .vin      (vout),
        .clock    (comparator_clock),
        .enable   (comparator_enable),
        .decision (comp)
    );

    // Parameter names, in the order of the values array
    function automatic string parameter_name(input integer index);
        if (index < 20)
            return $sformatf("gain_%0d", index);
        case (index)
            20: return "bandwidth_hz";
            21: return "swing_v";
            22: return "dac_base_v";
            48: return "comparator_offset_v";
            49: return "comparator_deadband_v";
            default: ;
        endcase
        if (index < 38)
            return $sformatf("dac_t%0d", index - 23);
        if (index < 45)
            return $sformatf("dac_m%0d", index - 38);
        if (index < 48)
            return $sformatf("dac_b%0d", index - 45);
        return "";
    endfunction

    // Parameter file
    // One "name value" a line, '#' starts a comment. A missing file, a missing or repeated
    // name, an unknown name or a line that does not read as a name and one number ends the
    // run, so that no run goes ahead on a default. The gains alone may be left out: the
    // stages then end the run if the taps ever select a setting whose gain was not given.
    task automatic load_parameters(input string path);
        integer fd;
        integer line_number;
        integer fields;
        integer index;
        integer cut;
        string  line, name, value_text, rest;
        real    value;
        real    values [0:PARAMETER_COUNT - 1];
        bit     found [0:PARAMETER_COUNT - 1];

        for (int i = 0; i < PARAMETER_COUNT; i++)
            found[i] = 1'b0;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            cut = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    cut = i;
                    break;
                end
            if (cut == 0)
                continue;
            if (cut > 0)
                line = line.substr(0, cut - 1);

            fields = $sscanf(line, "%s %s %s", name, value_text, rest);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "model: %s:%0d: expected a name and one value", path, line_number);
            if ($sscanf(value_text, "%f%s", value, rest) != 1 || value != value
                || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "model: %s:%0d: '%s' is not a number", path, line_number, value_text);

            index = -1;
            for (int i = 0; i < PARAMETER_COUNT; i++)
                if (name == parameter_name(i))
                    index = i;
            if (index < 0)
                $fatal(1, "model: %s:%0d: unknown parameter '%s'", path, line_number, name);
            if (found[index])
                $fatal(1, "model: %s:%0d: '%s' given twice", path, line_number, name);
            found[index]  = 1'b1;
            values[index] = value;
        end
        $fclose(fd);

        for (int i = 20; i < PARAMETER_COUNT; i++)
            if (!found[i])
                $fatal(1, "model: %s: parameter '%s' missing", path, parameter_name(i));

        // Checks of range
        for (int i = 0; i < 20; i++)
            if (found[i] && values[i] <= 0.0)
                $fatal(1, "model: %s: gain_%0d must be positive", path, i);
        if (values[20] <= 0.0)
            $fatal(1, "model: %s: bandwidth_hz must be positive", path);
        if (values[21] <= 0.0)
            $fatal(1, "model: %s: swing_v must be positive", path);
        if (values[49] < 0.0)
            $fatal(1, "model: %s: comparator_deadband_v must not be negative", path);

        for (int i = 0; i < 20; i++) begin
            stages.gain_given[i] = found[i];
            stages.gain[i]       = found[i] ? values[i] : 0.0;
        end
        stages.bandwidth_hz = values[20];
        stages.swing_v      = values[21];
        dac.base_v          = values[22];
        for (int i = 0; i < 15; i++)
            dac.step_msb[i] = values[23 + i];
        for (int i = 0; i < 7; i++)
            dac.step_mid[i] = values[38 + i];
        for (int i = 0; i < 3; i++)
            dac.step_lsb[i] = values[45 + i];
        comparator.offset_v   = values[48];
        comparator.deadband_v = values[49];

        dac.start();
        #0 stages.start();
    endtask

endmodule
