// Gate-level testbench of dml_line16 in static mode (Icarus Verilog with -gspecify)
//
// Compiled with the block's netlist, the library's verilog/*.v and the kit's sg13g2_stdcell.v.
// It prints every change of X as "x TIME VALUE" (ns), and the test (tests/test_block.py)
// judges them. Plusargs, times in ns:
//   +select=S  dml_pdly2's select state, 0 to 3, on the ports S1 S0 (binary) for the whole run
//   +pulse=W   a high pulse that must pass the line (1.2 times the line's minimum high pulse
//              width at ss, from its datasheet's transistor-level runs)
//   +short=W   a high pulse that must vanish in the models (0.8 times their own width, the
//              typical Liberty's rise less fall)
//
//   t = 0     CLK = 1, A = 0; the line settles low
//   t = 100   A rises; X rises after the line's rising delay
//   t = 200   A falls; X falls after the line's falling delay
//   t = 300   a high pulse of +pulse on A
//   t = 400   a high pulse of +short on A
//   t = 500   CLK = 0, off its static level: X must go unknown
//   t = 550   CLK = 1 again; X settles low
`timescale 1ns/1fs

module tb_dml_line16;

	reg a, clk, s0, s1;
	wire x;
	real pulse, short;
	integer select;

	dml_line16 dut (.X(x), .A(a), .S0(s0), .S1(s1), .CLK(clk));

	always @(x) $display("x %0.6f %b", $realtime, x);

	initial begin
		if (!$value$plusargs("pulse=%f", pulse) || !$value$plusargs("short=%f", short)
				|| !$value$plusargs("select=%d", select) || select < 0 || select > 3) begin
			$display("error: +pulse, +short and +select from 0 to 3 are needed");
			$finish;
		end
		{s1, s0} = select;
		clk = 1'b1;
		a = 1'b0;
		#100 a = 1'b1;
		#100 a = 1'b0;
		#100 a = 1'b1;
		#(pulse) a = 1'b0;
		#(100 - pulse) a = 1'b1;
		#(short) a = 1'b0;
		#(100 - short) clk = 1'b0;
		#50 clk = 1'b1;
		#50 $display("end %0.6f", $realtime);
		$finish;
	end

endmodule
