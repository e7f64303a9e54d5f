module sg13g2_buf_1 (X, A);
	output X;
	input A;
endmodule
module sg13g2_and2_1 (X, A, B);
	output X;
	input A, B;
endmodule
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
endmodule
