// ============================================================================
// tm_nor3_1.v    spare 3-input NOR
// ============================================================================

// Made from tidy_margins_typ_1p20V_25C.lib.
// Delays are the cell_rise and cell_fall entries at 0.1 ns input slew and 0.008 pF load.

`timescale 1ns/1ps
`celldefine
module tm_nor3_1 (A, B, C, Y);

	output Y;
	input A;
	input B;
	input C;

	nor (Y, A, B, C);

	specify
		(A => Y) = (0.150, 0.096);
		(B => Y) = (0.139, 0.144);
		(C => Y) = (0.146, 0.154);
	endspecify

endmodule
`endcelldefine
