// -----------------------------------------------------------------------------
// timing_latch.v : one RDFF_1 and one ISOLAT_2 for the latch timing cases
// -----------------------------------------------------------------------------

module timing_latch (CLK, RET, D, FENCE, Q, VPWR, VSSV, VGND);
    input  CLK;
    input  RET;
    input  D;
    input  FENCE;
    output Q;
    inout  VPWR;
    inout  VSSV;
    inout  VGND;

    wire   stored;

    RDFF_1 capture (.CLK(CLK), .D(D), .RET(RET), .Q(stored), .VPWR(VPWR), .VSSV(VSSV), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    ISOLAT_2 isolate (.A(stored), .FENCE(FENCE), .X(Q), .VPWR(VPWR), .VSSV(VSSV), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
