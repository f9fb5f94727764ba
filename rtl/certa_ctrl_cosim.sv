// certa_ctrl_cosim: certa_ctrl with one input vector and one output vector, for ngspice's
// d_cosim with Icarus (spice/certa_ctrl.sp). ngspice's Icarus shim orders ports inputs first,
// then outputs, and numbers the bits of a vector from its left index; one vector each way,
// declared [0:N-1], makes d_cosim's bit k the vector's bit k. Simulation only; not synthesised.

`timescale 1ns / 10ps

module certa_ctrl_cosim (
    input  wire [0:2] in_v,   // 0 clk, 1 por_n, 2 pd
    output wire [0:3] out_v   // 0 pwr_on, 1 arr_on, 2 pre_en, 3 ready
);

    certa_ctrl u_ctrl (
        .clk   (in_v[0]),
        .por_n (in_v[1]),
        .pd    (in_v[2]),
        .pwr_on(out_v[0]),
        .arr_on(out_v[1]),
        .pre_en(out_v[2]),
        .ready (out_v[3])
    );

endmodule
