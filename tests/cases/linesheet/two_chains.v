// Two copies of the three-stage line side by side: find_stages must refuse to choose.
module dml_line16 (X, A, CLK);
	output X;
	input A, CLK;
	wire clkb, y1, y2, z1, z2, x2;
	sg13g2_inv_1 clkb_inv (.A(CLK), .Y(clkb));
	dml_nand2b first (.A(A), .B(A), .CLKB(clkb), .Y(y1));
	dml_nor2a second (.A(y1), .B(y1), .CLK(CLK), .Y(y2));
	dml_dly4 third (.A(y2), .CLK(CLK), .X(X));
	dml_nand2b first_b (.A(A), .B(A), .CLKB(clkb), .Y(z1));
	dml_nor2a second_b (.A(z1), .B(z1), .CLK(CLK), .Y(z2));
	dml_dly4 third_b (.A(z2), .CLK(CLK), .X(x2));
endmodule
