// dt_inv_1 functional model
`timescale 1ns / 1ps
`celldefine
module dt_inv_1 (
    input  wire A,
    output wire Y
);
    assign Y = ~A;
endmodule
`endcelldefine
