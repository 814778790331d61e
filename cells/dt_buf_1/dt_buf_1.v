// dt_buf_1 functional model
`timescale 1ns / 1ps
`celldefine
module dt_buf_1 (
    output wire X,
    input  wire A
);
    assign X = A;
endmodule
`endcelldefine
