// rs_fill_4 functional model
`timescale 1ns / 1ps
`celldefine
module rs_fill_4 ();
endmodule
`endcelldefine
