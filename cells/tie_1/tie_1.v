// tie_1 functional model
`timescale 1ns / 1ps
`celldefine
module tie_1 (
    output wire HI,
    output wire LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
