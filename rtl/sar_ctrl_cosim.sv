// SAR control co-simulation top

// The d_cosim instance lists the vector bits MSB first, each vector in the
// order of declaration, so the SPICE ports are (left to right):
//
//   | vector       | bits    | signal     |
//   |--------------|---------|------------|
//   | in           | 2       | clk        |
//   | in           | 1       | rst_n      |
//   | in           | 0       | cmp        |
//   | analog_ctrl  | 22      | preset     |
//   | analog_ctrl  | 21      | track      |
//   | analog_ctrl  | 20      | eval       |
//   | analog_ctrl  | 19:10   | dac_p[9:0] |
//   | analog_ctrl  | 9:0     | dac_n[9:0] |
//   | result       | 10:1    | code[9:0]  |
//   | result       | 0       | valid      |
//
// The outputs take two vectors because the Icarus shim of ngspice passes
// one 32-bit word a vector, and a wider vector hangs the simulation.

`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  wire [2:0]  in,
    output wire [22:0] analog_ctrl,
    output wire [10:0] result
);

    sar_ctrl control (
        .clk    (in[2]),
        .rst_n  (in[1]),
        .cmp    (in[0]),
        .code   (result[10:1]),
        .valid  (result[0]),
        .dac_p  (analog_ctrl[19:10]),
        .dac_n  (analog_ctrl[9:0]),
        .preset (analog_ctrl[22]),
        .track  (analog_ctrl[21]),
        .eval   (analog_ctrl[20])
    );

endmodule
