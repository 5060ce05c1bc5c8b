// ============================================================================
// tm_tiehi_1.v    constant logic 1
// ============================================================================

// Made from tidy_margins_typ_1p20V_25C.lib.

`timescale 1ns/1ps
`celldefine
module tm_tiehi_1 (L_HI);

	output L_HI;

	buf (L_HI, 1'b1);

	specify
	endspecify

endmodule
`endcelldefine
