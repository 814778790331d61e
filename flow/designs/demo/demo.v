// Demonstration block on the reed-slice cells
// Each input goes through an inverter and a buffer; the constant outputs bring in the tie cell.
module reed_slice_demo (
    input  wire [3:0] a,
    output wire [3:0] y,
    output wire [3:0] y_n,
    output wire       high,
    output wire       low
);
    wire [3:0] inverted;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : bit
            dt_inv_1 invert (.A(a[i]), .Y(inverted[i]));
            dt_buf_1 drive (.A(inverted[i]), .X(y_n[i]));
            dt_inv_1 restore (.A(inverted[i]), .Y(y[i]));
        end
    endgenerate

    assign high = 1'b1;
    assign low = 1'b0;
endmodule
