//=============================================================================
// rr_ctrl_cosim.sv   rr_ctrl with one input and one output vector
//=============================================================================

`timescale 1ns / 1ps

// ngspice's d_cosim takes one input and one output vector; Verilator's
// generator would reorder separate ports.
module rr_ctrl_cosim (
    input  logic [4:0] analog,
    output logic [4:0] control
);

    rr_ctrl ctrl (
        .por_n (analog[4]),
        .en    (analog[3]),
        .clk   (analog[2]),
        .ok    (analog[1]),
        .pgr   (analog[0]),
        .run   (control[4]),
        .mon   (control[3]),
        .act   (control[2]),
        .pg    (control[1]),
        .rdy   (control[0])
    );

endmodule
