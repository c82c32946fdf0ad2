// Testbench of a two-input DML model, set up with -DCELL, -DMODE, -DSTATIC and -DQUIET
// (module, mode pin, its static level, non-controlling input level)
`timescale 1ns/1fs

module testbench;

	reg a, b, mode;
	wire y;

	`CELL dut (.Y(y), .A(a), .B(b), .`MODE(mode));

	always @(y)
		$display("y %0.6f %b", $realtime, y);

	initial begin
		mode = `STATIC;
		a = `QUIET;
		b = `QUIET;

		// both edges of each arc
		#10 a = !`QUIET;
		#10 a = `QUIET;
		#10 b = !`QUIET;
		#10 b = `QUIET;

		// mode pin at the wrong level, X and Z
		#10 mode = !`STATIC;
		#10 mode = `STATIC;
		#10 mode = 1'bx;
		#10 mode = `STATIC;
		#10 mode = 1'bz;
		#10 mode = `STATIC;

		// an input edge while the mode pin is wrong
		#10 mode = !`STATIC;
		#10 a = !`QUIET;
		#10 a = `QUIET;
		#10 $finish;
	end

endmodule
