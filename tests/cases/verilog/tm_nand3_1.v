// ============================================================================
// tm_nand3_1.v    spare 3-input NAND
// ============================================================================

// Made from spare.lib.
// Delays are the cell_rise and cell_fall entries at 0.1 ns input slew and 0.008 pF load.

`timescale 1ns/1ps
`celldefine
module tm_nand3_1 (Y, A, B, C);

	output Y;
	input A;
	input B;
	input C;

	nand (Y, A, B, C);

	specify
		(A => Y) = (0.079, 0.114);
		(B => Y) = (0.082, 0.120);
		(C => Y) = (0.084, 0.121);
	endspecify

endmodule
`endcelldefine
