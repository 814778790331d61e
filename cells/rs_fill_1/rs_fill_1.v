// rs_fill_1 functional model
`timescale 1ns / 1ps
`celldefine
module rs_fill_1 ();
endmodule
`endcelldefine
