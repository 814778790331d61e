// Demonstration block on the reed-slice cells
// Each input goes through an inverter and a buffer; the constant outputs bring in the tie cell.
// One input is inverted by dt_inv_4, which fans out to twelve inverters.
// The pseudo-NMOS NOR gates take inputs inverted by a dt_inv_4 each.
// The multiplexer, the XOR, the full adder and the body-tied inverter take their inputs from the
// lanes' inverters.
module reed_slice_demo (
    input  wire       clk,
    input  wire [3:0] a,
    output wire [3:0] y,
    output wire [3:0] y_n,
    output wire       high,
    output wire       low,
    input  wire       spread,
    output wire [11:0] spread_copy,
    output wire       nor2,
    output wire       nor3,
    output wire       mux,
    output wire       parity,
    output wire [3:0] shift,
    output wire       carry,
    output wire       sum,
    output wire       compare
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

    // Each pseudo-NMOS input loads its driver with the body current of several dt_inv_1 inputs,
    // so a dt_inv_4 drives each input alone.
    wire [1:0] nor2_in;
    wire [2:0] nor3_in;
    generate
        for (i = 0; i < 2; i = i + 1) begin : nor2_lane
            dt_inv_4 drive (.A(a[i]), .Y(nor2_in[i]));
        end
        for (i = 0; i < 3; i = i + 1) begin : nor3_lane
            dt_inv_4 drive (.A(a[i + 1]), .Y(nor3_in[i]));
        end
    endgenerate
    dt_pnor2_1 nor2_gate (.A(nor2_in[0]), .B(nor2_in[1]), .Y(nor2));
    dt_pnor3_1 nor3_gate (.A(nor3_in[0]), .B(nor3_in[1]), .C(nor3_in[2]), .Y(nor3));

    // Each pass-gate data input is driven by a DT output
    tg_mux2_1 mux_gate (.A0(inverted[0]), .A1(inverted[1]), .S(a[2]), .X(mux));
    tg_xor2_1 xor_gate (.A(inverted[2]), .B(inverted[3]), .X(parity));

    // Shift the last lane along four flops. Each Q drives the next D directly, the shortest
    // flop-to-flop path, on which hold is checked.
    dt_dff_1 first_flop (.CLK(clk), .D(inverted[3]), .Q(shift[0]));
    generate
        for (i = 1; i < 4; i = i + 1) begin : stage
            dt_dff_1 flop (.CLK(clk), .D(shift[i - 1]), .Q(shift[i]));
        end
    endgenerate

    // The full adder takes three lanes' inverted inputs, and the body-tied inverter a fourth
    fa_1 adder (.A(inverted[0]), .B(inverted[1]), .CIN(inverted[2]), .COUT(carry), .SUM(sum));
    cmos_inv_1 compare_gate (.A(inverted[3]), .Y(compare));

    assign high = 1'b1;
    assign low = 1'b0;
endmodule
