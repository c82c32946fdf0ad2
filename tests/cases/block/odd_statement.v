// Test case written for tests/test_block.py: a statement that is no instance
module dml_line16 (X, A, CLK);
	output X;
	input A, CLK;
	dml_dly4 stage01 (.X(X), .A(A), .CLK(CLK));
	always @(A) $display("%b", A);
endmodule
