// ============================================================================
// no_endmodule.v    chain cut before endmodule
// ============================================================================

module chain (
    in_a,
    in_b,
    pulse
);

    output pulse;
    input in_a;
    input in_b;

    wire mid;

    tm_nand3_1 nand_0 (.A(in_a), .B(in_b), .C(in_b), .Y(mid));
    sg13g2_inv_1 inv_0 (.A(mid), .Y(pulse));
    sg13g2_inv_1 load_0 (.A(mid), .Y());
