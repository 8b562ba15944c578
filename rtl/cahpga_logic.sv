// cahpga logic top with packed vector ports for d_cosim
`timescale 1ns/1ps

// Ports are kept in this order and under 32 bits each. Verilator's vlnggen reorders
// separate ports, and the Icarus shim of d_cosim holds each port in one 32-bit word.
module cahpga_logic (
    input  wire [28:0] line_in,
    input  wire [17:0] timing_in,
    output wire [24:0] dac_out,
    output wire [21:0] status_out
);

    // Input fields
    wire       clk        = line_in[0];
    wire       rst_n      = line_in[1];
    wire       dcoc_valid = line_in[2];
    wire       comp       = line_in[3];
    wire [4:0] gain       = line_in[8:4];
    wire [4:0] fdt        = line_in[13:9];
    wire [4:0] rdt        = line_in[18:14];
    wire [4:0] rut        = line_in[23:19];
    wire [4:0] fut        = line_in[28:24];
    wire [3:0] cons       = timing_in[3:0];
    wire [7:0] window     = timing_in[11:4];
    wire [5:0] settle     = timing_in[17:12];

    wire [9:0]  code;
    wire        done;
    wire        searching;
    wire        comparator_enable;
    wire        comparator_clock;
    wire [14:0] thermometer_msb;
    wire [6:0]  thermometer_mid;
    wire [2:0]  binary_lsb;
    wire [4:0]  coarse_tap;
    wire [3:0]  fine_tap;

    dcoc_controller controller (
        .clk               (clk),
        .rst_n             (rst_n),
        .dcoc_valid        (dcoc_valid),
        .comp              (comp),
        .fdt               (fdt),
        .rdt               (rdt),
        .rut               (rut),
        .fut               (fut),
        .cons              (cons),
        .window            (window),
        .settle            (settle),
        .code              (code),
        .done              (done),
        .searching         (searching),
        .comparator_enable (comparator_enable)
    );

    comparator_clock_gate clock_gate (
        .clk         (clk),
        .enable      (comparator_enable),
        .gated_clock (comparator_clock)
    );

    dcoc_decoder decoder (
        .code            (code),
        .gain            (gain),
        .force_max_gain  (searching),
        .thermometer_msb (thermometer_msb),
        .thermometer_mid (thermometer_mid),
        .binary_lsb      (binary_lsb),
        .coarse_tap      (coarse_tap),
        .fine_tap        (fine_tap)
    );

    // Output fields
    assign dac_out[14:0]     = thermometer_msb;
    assign dac_out[21:15]    = thermometer_mid;
    assign dac_out[24:22]    = binary_lsb;
    assign status_out[4:0]   = coarse_tap;
    assign status_out[8:5]   = fine_tap;
    assign status_out[18:9]  = code;
    assign status_out[19]    = done;
    assign status_out[20]    = comparator_enable;
    assign status_out[21]    = comparator_clock;

endmodule
