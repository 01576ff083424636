// -----------------------------------------------------------------------------
// timing_pair.v : one RDFF_1 and one INV_4 for the timing cases
// -----------------------------------------------------------------------------

module timing_pair (CLK, RET, D, Q, VPWR, VSSV, VGND);
    input  CLK;
    input  RET;
    input  D;
    output Q;
    inout  VPWR;
    inout  VSSV;
    inout  VGND;

    wire   stored;

    RDFF_1 capture (.CLK(CLK), .D(D), .RET(RET), .Q(stored), .VPWR(VPWR), .VSSV(VSSV), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    INV_4 drive (.A(stored), .Y(Q), .VPWR(VPWR), .VSSV(VSSV), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
