// ============================================================================
// tm_nand3_1.v    spare 3-input NAND
// ============================================================================

// Made from tidy_margins_typ_1p20V_25C.lib.
// Delays are the cell_rise and cell_fall entries at 0.1 ns input slew and 0.008 pF load.

`timescale 1ns/1ps
`celldefine
module tm_nand3_1 (A, B, C, Y);

	output Y;
	input A;
	input B;
	input C;

	nand (Y, A, B, C);

	specify
		(A => Y) = (0.098, 0.113);
		(B => Y) = (0.219, 0.115);
		(C => Y) = (0.232, 0.115);
	endspecify

endmodule
`endcelldefine
