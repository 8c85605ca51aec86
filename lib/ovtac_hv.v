// ovtac_hv functional models, written by gen/verilog.tcl from gen/cells.tcl
// Supplies are ports under USE_POWER_PINS, as in the kit's libraries.
`timescale 1ns / 1ps
`default_nettype none

// Muller C-element: Q goes to A when A == B, holds otherwise
primitive ovtac_hv__udp_c2 (Q, A, B);
    output Q; reg Q;
    input A, B;
    table
    //  A B : Q : Q+
        1 1 : ? : 1 ;
        0 0 : ? : 0 ;
        1 0 : ? : - ;
        0 1 : ? : - ;
        1 x : 1 : 1 ;
        x 1 : 1 : 1 ;
        0 x : 0 : 0 ;
        x 0 : 0 : 0 ;
    endtable
endprimitive

// three-input Muller C-element: Q goes to 1 when all are 1, to 0 when all are 0, holds otherwise
primitive ovtac_hv__udp_c3 (Q, A, B, C);
    output Q; reg Q;
    input A, B, C;
    table
    //  A B C : Q : Q+
        1 1 1 : ? : 1 ;
        0 0 0 : ? : 0 ;
        1 1 0 : ? : - ;
        1 0 1 : ? : - ;
        0 1 1 : ? : - ;
        1 0 0 : ? : - ;
        0 1 0 : ? : - ;
        0 0 1 : ? : - ;
        1 1 x : 1 : 1 ;
        1 x 1 : 1 : 1 ;
        x 1 1 : 1 : 1 ;
        1 x x : 1 : 1 ;
        x 1 x : 1 : 1 ;
        x x 1 : 1 : 1 ;
        0 0 x : 0 : 0 ;
        0 x 0 : 0 : 0 ;
        x 0 0 : 0 : 0 ;
        0 x x : 0 : 0 ;
        x 0 x : 0 : 0 ;
        x x 0 : 0 : 0 ;
    endtable
endprimitive

// C-element with active-low reset: RESET_B = 0 forces Q = 0 whatever A and B are
primitive ovtac_hv__udp_c2r (Q, A, B, RESET_B);
    output Q; reg Q;
    input A, B, RESET_B;
    table
    //  A B R : Q : Q+
        ? ? 0 : ? : 0 ;
        1 1 1 : ? : 1 ;
        0 0 1 : ? : 0 ;
        1 0 1 : ? : - ;
        0 1 1 : ? : - ;
        1 x 1 : 1 : 1 ;
        x 1 1 : 1 : 1 ;
        0 x 1 : 0 : 0 ;
        x 0 1 : 0 : 0 ;
        0 0 x : ? : 0 ;
        0 ? x : 0 : 0 ;
        ? 0 x : 0 : 0 ;
    endtable
endprimitive

`celldefine
module ovtac_hv__inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = !A;
    specify
        (A => Y) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__inv_2 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = !A;
    specify
        (A => Y) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__inv_4 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = !A;
    specify
        (A => Y) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__buf_2 (
    X,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
    specify
        (A => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__buf_4 (
    X,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
    specify
        (A => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__tiehi_1 (
    HI
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module ovtac_hv__tielo_1 (
    LO
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module ovtac_hv__or2_1 (
    X,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A | B;
    specify
        (A => X) = 0;
        (B => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__or2_2 (
    X,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A | B;
    specify
        (A => X) = 0;
        (B => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__ao21_1 (
    X,
    A1,
    A2,
    B1
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A1;
    input  A2;
    input  B1;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = (A1 & A2) | B1;
    specify
        (A1 => X) = 0;
        (A2 => X) = 0;
        (B1 => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__ao21_2 (
    X,
    A1,
    A2,
    B1
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A1;
    input  A2;
    input  B1;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = (A1 & A2) | B1;
    specify
        (A1 => X) = 0;
        (A2 => X) = 0;
        (B1 => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__ao21_4 (
    X,
    A1,
    A2,
    B1
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A1;
    input  A2;
    input  B1;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = (A1 & A2) | B1;
    specify
        (A1 => X) = 0;
        (A2 => X) = 0;
        (B1 => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__ao22_1 (
    X,
    A1,
    A2,
    B1,
    B2
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A1;
    input  A2;
    input  B1;
    input  B2;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = (A1 & A2) | (B1 & B2);
    specify
        (A1 => X) = 0;
        (A2 => X) = 0;
        (B1 => X) = 0;
        (B2 => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__ao22_2 (
    X,
    A1,
    A2,
    B1,
    B2
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A1;
    input  A2;
    input  B1;
    input  B2;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = (A1 & A2) | (B1 & B2);
    specify
        (A1 => X) = 0;
        (A2 => X) = 0;
        (B1 => X) = 0;
        (B2 => X) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__c2_1 (
    Q,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c2 u0 (Q, A, B);
    specify
        (A => Q) = 0;
        (B => Q) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__c2_2 (
    Q,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c2 u0 (Q, A, B);
    specify
        (A => Q) = 0;
        (B => Q) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__c2_4 (
    Q,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c2 u0 (Q, A, B);
    specify
        (A => Q) = 0;
        (B => Q) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__c2r_1 (
    Q,
    A,
    B,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  A;
    input  B;
    input  RESET_B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c2r u0 (Q, A, B, RESET_B);
    specify
        (A => Q) = 0;
        (B => Q) = 0;
        (RESET_B => Q) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__c2r_2 (
    Q,
    A,
    B,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  A;
    input  B;
    input  RESET_B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c2r u0 (Q, A, B, RESET_B);
    specify
        (A => Q) = 0;
        (B => Q) = 0;
        (RESET_B => Q) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__c3_1 (
    Q,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c3 u0 (Q, A, B, C);
    specify
        (A => Q) = 0;
        (B => Q) = 0;
        (C => Q) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__cd2_1 (
    Q,
    A0,
    A1,
    B0,
    B1
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  A0;
    input  A1;
    input  B0;
    input  B1;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c2 u0 (Q, A0 | A1, B0 | B1);
    specify
        (A0 => Q) = 0;
        (A1 => Q) = 0;
        (B0 => Q) = 0;
        (B1 => Q) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__enc14_1 (
    E0,
    E1,
    E2,
    E3,
    A0,
    A1,
    B0,
    B1
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output E0;
    output E1;
    output E2;
    output E3;
    input  A0;
    input  A1;
    input  B0;
    input  B1;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    ovtac_hv__udp_c2 u0 (E0, A0, B0);
    ovtac_hv__udp_c2 u1 (E1, A0, B1);
    ovtac_hv__udp_c2 u2 (E2, A1, B0);
    ovtac_hv__udp_c2 u3 (E3, A1, B1);
    specify
        (A0 => E0) = 0;
        (B0 => E0) = 0;
        (A0 => E1) = 0;
        (B1 => E1) = 0;
        (A1 => E2) = 0;
        (B0 => E2) = 0;
        (A1 => E3) = 0;
        (B1 => E3) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__eofa_1 (
    SUM0,
    SUM1,
    COUT0,
    COUT1,
    E0,
    E1,
    E2,
    E3,
    CIN0,
    CIN1
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output SUM0;
    output SUM1;
    output COUT0;
    output COUT1;
    input  E0;
    input  E1;
    input  E2;
    input  E3;
    input  CIN0;
    input  CIN1;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire int1;
    assign int1 = E0 | E3;
    wire int2;
    assign int2 = E1 | E2;
    wire int3;
    assign int3 = int1 | int2;
    ovtac_hv__udp_c2 u0 (SUM1, int2 & CIN0 | int1 & CIN1, int3);
    ovtac_hv__udp_c2 u1 (SUM0, int2 & CIN1 | int1 & CIN0, int3);
    assign COUT1 = int2 & CIN1 | E3;
    assign COUT0 = int2 & CIN0 | E0;
    specify
        (E0 => SUM0) = 0;
        (E1 => SUM0) = 0;
        (E2 => SUM0) = 0;
        (E3 => SUM0) = 0;
        (CIN0 => SUM0) = 0;
        (CIN1 => SUM0) = 0;
        (E0 => SUM1) = 0;
        (E1 => SUM1) = 0;
        (E2 => SUM1) = 0;
        (E3 => SUM1) = 0;
        (CIN0 => SUM1) = 0;
        (CIN1 => SUM1) = 0;
        (E0 => COUT0) = 0;
        (E1 => COUT0) = 0;
        (E2 => COUT0) = 0;
        (CIN0 => COUT0) = 0;
        (E1 => COUT1) = 0;
        (E2 => COUT1) = 0;
        (E3 => COUT1) = 0;
        (CIN1 => COUT1) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__eofa_2 (
    SUM0,
    SUM1,
    COUT0,
    COUT1,
    E0,
    E1,
    E2,
    E3,
    CIN0,
    CIN1
`ifdef USE_POWER_PINS
    ,
    VPWR, VGND, VPB, VNB
`endif
);
    output SUM0;
    output SUM1;
    output COUT0;
    output COUT1;
    input  E0;
    input  E1;
    input  E2;
    input  E3;
    input  CIN0;
    input  CIN1;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire int1;
    assign int1 = E0 | E3;
    wire int2;
    assign int2 = E1 | E2;
    wire int3;
    assign int3 = int1 | int2;
    ovtac_hv__udp_c2 u0 (SUM1, int2 & CIN0 | int1 & CIN1, int3);
    ovtac_hv__udp_c2 u1 (SUM0, int2 & CIN1 | int1 & CIN0, int3);
    assign COUT1 = int2 & CIN1 | E3;
    assign COUT0 = int2 & CIN0 | E0;
    specify
        (E0 => SUM0) = 0;
        (E1 => SUM0) = 0;
        (E2 => SUM0) = 0;
        (E3 => SUM0) = 0;
        (CIN0 => SUM0) = 0;
        (CIN1 => SUM0) = 0;
        (E0 => SUM1) = 0;
        (E1 => SUM1) = 0;
        (E2 => SUM1) = 0;
        (E3 => SUM1) = 0;
        (CIN0 => SUM1) = 0;
        (CIN1 => SUM1) = 0;
        (E0 => COUT0) = 0;
        (E1 => COUT0) = 0;
        (E2 => COUT0) = 0;
        (CIN0 => COUT0) = 0;
        (E1 => COUT1) = 0;
        (E2 => COUT1) = 0;
        (E3 => COUT1) = 0;
        (CIN1 => COUT1) = 0;
    endspecify
endmodule
`endcelldefine

`celldefine
module ovtac_hv__tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR, VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine

`celldefine
module ovtac_hv__fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module ovtac_hv__fill_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module ovtac_hv__fill_3 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module ovtac_hv__fill_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`default_nettype wire
