// Eight-bit counter on jx_dfdiceff_1 flip-flops, the routed block that uses every row cell.
module juxel_block (
	input clock,
	input reset_b,     // clears the count and the latch
	input enable,      // count enable, through jx_setfilt_1
	input sample,      // jx_dicelat_1 transparent while high
	output [7:0] count,
	output top_held    // count[7] as the latch holds it
);
	wire enable_filtered;
	wire [7:0] next = count + {7'b0, enable_filtered};

	// INPUT FILTER
	jx_setfilt_1 enable_filter (.A(enable), .Y(enable_filtered));

	// STATE
	jx_dfdiceff_1 flop0 (.D(next[0]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[0]));
	jx_dfdiceff_1 flop1 (.D(next[1]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[1]));
	jx_dfdiceff_1 flop2 (.D(next[2]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[2]));
	jx_dfdiceff_1 flop3 (.D(next[3]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[3]));
	jx_dfdiceff_1 flop4 (.D(next[4]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[4]));
	jx_dfdiceff_1 flop5 (.D(next[5]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[5]));
	jx_dfdiceff_1 flop6 (.D(next[6]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[6]));
	jx_dfdiceff_1 flop7 (.D(next[7]), .CLK(clock), .SET_B(1'b1), .RESET_B(reset_b), .Q(count[7]));

	// TOP BIT LATCH
	jx_dicelat_1 top_latch (.D(count[7]), .GATE(sample), .SET_B(1'b1), .RESET_B(reset_b), .Q(top_held));
endmodule
