// rs_fill_2 functional model
`timescale 1ns / 1ps
`celldefine
module rs_fill_2 ();
endmodule
`endcelldefine
