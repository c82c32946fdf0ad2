// A three-stage line for tests/test_linesheet.py: port buffers, then dml_nand2b, dml_nor2a and
// dml_dly4 in series, each with its inputs tied. A fill cell and the CLKB inverter sit beside them.
module dml_line16 (X, A, CLK);
	output X;
	input A, CLK;
	wire clkb, net1, net2, y1, y2;
	sg13g2_buf_1 input1 (.A(A), .X(net1));
	sg13g2_inv_1 clkb_inv (.A(CLK), .Y(clkb));
	dml_nor2a second (.A(y1), .B(y1), .CLK(CLK), .Y(y2));
	dml_nand2b first (.A(net1), .B(net1), .CLKB(clkb), .Y(y1));
	dml_dly4 third (.A(y2), .CLK(CLK), .X(net2));
	sg13g2_buf_1 output2 (.A(net2), .X(X));
	sg13g2_fill_2 FILLER_0 ();
endmodule
