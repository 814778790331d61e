// Demonstration block on the reed-slice cells
// Each input goes through an inverter and a buffer; the constant outputs bring in the tie cell.
// One input is inverted by dt_inv_4, which fans out to twelve inverters.
module reed_slice_demo (
    input  wire [3:0] a,
    output wire [3:0] y,
    output wire [3:0] y_n,
    output wire       high,
    output wire       low,
    input  wire       spread,
    output wire [11:0] spread_copy
);
    wire [3:0] inverted;
    wire       spread_n;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : lane
            dt_inv_1 invert (.A(a[i]), .Y(inverted[i]));
            dt_buf_1 drive (.A(inverted[i]), .X(y_n[i]));
            dt_inv_1 restore (.A(inverted[i]), .Y(y[i]));
        end
    endgenerate

    // Drive twelve DT inputs from one dt_inv_4. The block's fan-out limit is the smallest
    // max_fanout of the library, so repair still buffers this net.
    dt_inv_4 spread_drive (.A(spread), .Y(spread_n));
    generate
        for (i = 0; i < 12; i = i + 1) begin : fan
            dt_inv_1 load (.A(spread_n), .Y(spread_copy[i]));
        end
    endgenerate

    assign high = 1'b1;
    assign low = 1'b0;
endmodule
