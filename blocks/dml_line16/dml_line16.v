// dml_line16: a 16-stage DML delay line
//
// An entry of four gates (dml_invb_hd, dml_inva_ft, dml_nand2b, dml_nor2a), the hold-fix cell
// dml_dlyhold and the programmable delay dml_pdly2 are followed by sixteen dml_dly4 in series. Type-B
// and Type-A outputs alternate along the whole line. The ports S1 S0 choose dml_pdly2's tap. CLK is
// the mode port: it drives the cells' CLK pins, and the kit inverter clkb_inv makes CLKB for the
// Type-B gates. Static mode is CLK = 1. X follows A, and a rising edge takes the slow path through
// every self-restore network (doc/datasheets/dml_line16.rst).
//
// The first gate is headed because A is a port: in dynamic mode it may sit at either level while
// the line precharges, and must be at its level before CLK rises.

module dml_line16 (X, A, S0, S1, CLK);

	output X;
	input A, S0, S1, CLK;

	wire clkb;
	wire entry_hd, entry_ft, entry_b, entry_a, entry_hold, entry_tap;
	wire n01, n02, n03, n04, n05, n06, n07, n08;
	wire n09, n10, n11, n12, n13, n14, n15;

	sg13g2_inv_1 clkb_inv (.Y(clkb), .A(CLK));

	dml_invb_hd entry_headed (.Y(entry_hd), .A(A), .CLKB(clkb));
	dml_inva_ft entry_footed (.Y(entry_ft), .A(entry_hd), .CLK(CLK));
	dml_nand2b entry_nand (.Y(entry_b), .A(entry_ft), .B(entry_ft), .CLKB(clkb));
	dml_nor2a entry_nor (.Y(entry_a), .A(entry_b), .B(entry_b), .CLK(CLK));
	dml_dlyhold entry_delay (.X(entry_hold), .A(entry_a), .CLK(CLK));
	dml_pdly2 entry_select (.X(entry_tap), .A(entry_hold), .S0(S0), .S1(S1), .CLK(CLK));

	dml_dly4 stage01 (.X(n01), .A(entry_tap), .CLK(CLK));
	dml_dly4 stage02 (.X(n02), .A(n01), .CLK(CLK));
	dml_dly4 stage03 (.X(n03), .A(n02), .CLK(CLK));
	dml_dly4 stage04 (.X(n04), .A(n03), .CLK(CLK));
	dml_dly4 stage05 (.X(n05), .A(n04), .CLK(CLK));
	dml_dly4 stage06 (.X(n06), .A(n05), .CLK(CLK));
	dml_dly4 stage07 (.X(n07), .A(n06), .CLK(CLK));
	dml_dly4 stage08 (.X(n08), .A(n07), .CLK(CLK));
	dml_dly4 stage09 (.X(n09), .A(n08), .CLK(CLK));
	dml_dly4 stage10 (.X(n10), .A(n09), .CLK(CLK));
	dml_dly4 stage11 (.X(n11), .A(n10), .CLK(CLK));
	dml_dly4 stage12 (.X(n12), .A(n11), .CLK(CLK));
	dml_dly4 stage13 (.X(n13), .A(n12), .CLK(CLK));
	dml_dly4 stage14 (.X(n14), .A(n13), .CLK(CLK));
	dml_dly4 stage15 (.X(n15), .A(n14), .CLK(CLK));
	dml_dly4 stage16 (.X(X), .A(n15), .CLK(CLK));

endmodule
