// ============================================================================
// tm_decap_4.v    supply decoupling
// ============================================================================

// Made from tidy_margins_typ_1p20V_25C.lib.

`timescale 1ns/1ps
`celldefine
module tm_decap_4;

	specify
	endspecify

endmodule
`endcelldefine
