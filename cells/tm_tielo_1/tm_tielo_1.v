// ============================================================================
// tm_tielo_1.v    constant logic 0
// ============================================================================

// Made from tidy_margins_typ_1p20V_25C.lib.

`timescale 1ns/1ps
`celldefine
module tm_tielo_1 (L_LO);

	output L_LO;

	buf (L_LO, 1'b0);

	specify
	endspecify

endmodule
`endcelldefine
