// ----------------------------------------------------------------------------
// havris_ctrl_cosim.v   Controller netlist wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------

// Without a timescale here the ngspice side never sees an output move.
`timescale 1ns / 1ps

// One vector each way, because the port order of a d_cosim instance
// follows the vectors bit by bit, most significant bit first.
module havris_ctrl_cosim (
    input  wire [4:0] pins_in,
    output wire [6:0] pins_out
);

    havris_ctrl ctrl (
        .clk      (pins_in[4]),
        .rst_n    (pins_in[3]),
        .tck      (pins_in[2]),
        .tdi      (pins_in[1]),
        .tcs      (pins_in[0]),
        .tdo      (pins_out[6]),
        .force_en (pins_out[5]),
        .fdo      (pins_out[4]),
        .fk1      (pins_out[3]),
        .fk2      (pins_out[2]),
        .freeze   (pins_out[1]),
        .tp_en    (pins_out[0])
    );

endmodule
