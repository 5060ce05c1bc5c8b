// ============================================================================
// tm_nor3_1.v    spare 3-input NOR
// ============================================================================

// Made from spare.lib.
// Delays are the cell_rise and cell_fall entries at 0.1 ns input slew and 0.008 pF load.

`timescale 1ns/1ps
`celldefine
module tm_nor3_1 (Y, A, B, C);

	output Y;
	input A;
	input B;
	input C;

	nor (Y, A, B, C);

	specify
		(A => Y) = (0.156, 0.076);
		(B => Y) = (0.154, 0.075);
		(C => Y) = (0.142, 0.072);
	endspecify

endmodule
`endcelldefine
