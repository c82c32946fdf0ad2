// Test case written for tests/test_block.py: one instance name used twice
module dml_line16 (X, A, CLK);
	output X;
	input A, CLK;
	wire n01;
	dml_dly4 stage01 (.X(n01), .A(A), .CLK(CLK));
	dml_dly4 stage01 (.X(X), .A(n01), .CLK(CLK));
endmodule
