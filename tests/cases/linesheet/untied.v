// The three-stage line with the dml_nor2a's B input off the chain: no whole chain is left.
module dml_line16 (X, A, CLK);
	output X;
	input A, CLK;
	wire clkb, y1, y2;
	sg13g2_inv_1 clkb_inv (.A(CLK), .Y(clkb));
	dml_nand2b first (.A(A), .B(A), .CLKB(clkb), .Y(y1));
	dml_nor2a second (.A(y1), .B(A), .CLK(CLK), .Y(y2));
	dml_dly4 third (.A(y2), .CLK(CLK), .X(X));
endmodule
