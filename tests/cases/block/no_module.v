// Test case written for tests/test_block.py: a netlist with no dml_line16 module
module other (X, A);
	output X;
	input A;
	assign X = A;
endmodule
