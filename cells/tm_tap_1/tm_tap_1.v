// ============================================================================
// tm_tap_1.v    NWell and substrate tie
// ============================================================================

// Made from tidy_margins_typ_1p20V_25C.lib.

`timescale 1ns/1ps
`celldefine
module tm_tap_1;

	specify
	endspecify

endmodule
`endcelldefine
