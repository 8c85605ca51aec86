* ovtac_hv CDL, written by gen/cdl.tcl from topologies/ (not from layout)
* devices: X instances, W and L in um, one per finger

.SUBCKT ovtac_hv__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__inv_4 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN3 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__buf_2 A VGND VNB VPB VPWR X
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMP1_0 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.96 l=0.5
XMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__buf_4 A VGND VNB VPB VPWR X
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1_0 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2_2 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2_2 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2_3 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2_3 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__tiehi_1 VGND VNB VPB VPWR HI
XMP0 HI n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP1 HI n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN0 n0 HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ENDS

.SUBCKT ovtac_hv__tielo_1 VGND VNB VPB VPWR LO
XMN0 LO p0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1 LO p0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 p0 LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__or2_1 A B VGND VNB VPB VPWR X
XMNA n0 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNB n0 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMPB m B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.62 l=0.5
XMPA n0 A m VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.62 l=0.5
XMNO_0 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__or2_2 A B VGND VNB VPB VPWR X
XMNA n0 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB n0 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPB m B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA n0 A m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_1 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_1 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__ao21_1 A1 A2 B1 VGND VNB VPB VPWR X
XMNA1 n0 A1 sa VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA2 sa A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 n0 B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 m A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA2 m A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 n0 B1 m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__ao21_2 A1 A2 B1 VGND VNB VPB VPWR X
XMNA1 n0 A1 sa VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA2 sa A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 n0 B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 m A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA2 m A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 n0 B1 m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_1 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_1 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__ao21_4 A1 A2 B1 VGND VNB VPB VPWR X
XMNA1 n0 A1 sa VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA2 sa A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 n0 B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 m A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA2 m A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 n0 B1 m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_1 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_1 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_2 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_2 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_3 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_3 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__ao22_1 A1 A2 B1 B2 VGND VNB VPB VPWR X
XMNA1 n0 A1 sa VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA2 sa A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 n0 B1 sb VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sb B2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 m A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA2 m A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 n0 B1 m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 n0 B2 m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__ao22_2 A1 A2 B1 B2 VGND VNB VPB VPWR X
XMNA1 n0 A1 sa VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA2 sa A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 n0 B1 sb VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sb B2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 m A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA2 m A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 n0 B1 m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 n0 B2 m VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_1 X n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_1 X n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__c2_1 A B VGND VNB VPB VPWR Q
XMNA1 n0 A a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 a1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ n0 Q sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNA2 sn A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sn B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 n0 A p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 p1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPQ n0 Q sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPA2 sp A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 sp B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__c2_2 A B VGND VNB VPB VPWR Q
XMNA1 n0 A a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 a1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ n0 Q sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNA2 sn A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sn B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 n0 A p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 p1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPQ n0 Q sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPA2 sp A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 sp B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_1 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_1 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__c2_4 A B VGND VNB VPB VPWR Q
XMNA1 n0 A a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 a1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ n0 Q sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNA2 sn A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sn B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 n0 A p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 p1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPQ n0 Q sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPA2 sp A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 sp B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_1 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_1 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_2 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_2 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_3 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_3 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__c2r_1 A B RESET_B VGND VNB VPB VPWR Q
XMNA1 n0 A a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 a1 B r VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ n0 Q sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNA2 sn A r VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sn B r VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 n0 A p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 p1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPQ n0 Q sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPA2 sp A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 sp B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNR r RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPR n0 RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__c2r_2 A B RESET_B VGND VNB VPB VPWR Q
XMNA1 n0 A a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 a1 B r VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ n0 Q sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNA2 sn A r VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sn B r VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 n0 A p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 p1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPQ n0 Q sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPA2 sp A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 sp B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNR r RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPR n0 RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_1 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_1 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__c3_1 A B C VGND VNB VPB VPWR Q
XMNA1 n0 A a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 a1 B a2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNC1 a2 C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNQ n0 Q sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNA2 sn A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB2 sn B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNC2 sn C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA1 n0 A p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 p1 B p2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPC1 p2 C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPQ n0 Q sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPA2 sp A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB2 sp B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPC2 sp C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 Q n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 Q n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__cd2_1 A0 A1 B0 B1 VGND VNB VPB VPWR Q
XMNA0 an A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNA1 an A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPA0 ma A0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPA1 an A1 ma VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNB0 bn B0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNB1 bn B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPB0 mb B0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPB1 bn B1 mb VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNkA1 n0 an ka1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNkB1 ka1 bn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNkQ n0 qi ksn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNkA2 ksn an VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNkB2 ksn bn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPkA1 n0 an kp1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPkB1 kp1 bn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPkQ n0 qi ksp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPkA2 ksp an VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPkB2 ksp bn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNF_0 qi n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPF_0 qi n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO_0 Q qi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO_0 Q qi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__enc14_1 A0 A1 B0 B1 VGND VNB VPB VPWR E0 E1 E2 E3
XMNe0A1 n0 A0 e0a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe0B1 e0a1 B0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe0Q n0 E0 e0sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNe0A2 e0sn A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe0B2 e0sn B0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPe0A1 n0 A0 e0p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe0B1 e0p1 B0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe0Q n0 E0 e0sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPe0A2 e0sp A0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe0B2 e0sp B0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO0_0 E0 n0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO0_0 E0 n0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNe1A1 n1 A0 e1a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe1B1 e1a1 B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe1Q n1 E1 e1sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNe1A2 e1sn A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe1B2 e1sn B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPe1A1 n1 A0 e1p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe1B1 e1p1 B1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe1Q n1 E1 e1sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPe1A2 e1sp A0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe1B2 e1sp B1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO1_0 E1 n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO1_0 E1 n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNe2A1 n2 A1 e2a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe2B1 e2a1 B0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe2Q n2 E2 e2sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNe2A2 e2sn A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe2B2 e2sn B0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPe2A1 n2 A1 e2p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe2B1 e2p1 B0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe2Q n2 E2 e2sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPe2A2 e2sp A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe2B2 e2sp B0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO2_0 E2 n2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO2_0 E2 n2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNe3A1 n3 A1 e3a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe3B1 e3a1 B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe3Q n3 E3 e3sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNe3A2 e3sn A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNe3B2 e3sn B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPe3A1 n3 A1 e3p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe3B1 e3p1 B1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe3Q n3 E3 e3sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMPe3A2 e3sp A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPe3B2 e3sp B1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNO3_0 E3 n3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPO3_0 E3 n3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__eofa_1 E0 E1 E2 E3 CIN0 CIN1 VGND VNB VPB VPWR SUM0 SUM1 COUT0 COUT1
XMNE0 n1 E0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNE3 n1 E3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPE0 p1 E0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPE3 n1 E3 p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNE1 n2 E1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNE2 n2 E2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPE1 p2 E1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPE2 n2 E2 p2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNK1 int3 n1 nk VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNK2 nk n2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMPK1 int3 n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPK2 int3 n2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNI1_0 int1 n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPI1_0 int1 n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNI2_0 int2 n2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPI2_0 int2 n2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNSUM1A s1 int2 x1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1B x1 CIN0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1C s1 int1 y1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1D y1 CIN1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1Q s1 SUM1 h1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1H h1 int3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPSUM1R s1 int3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1Q s1 SUM1 sp1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1C sp1 int1 m1s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1D sp1 CIN1 m1s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1A m1s int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1B m1s CIN0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOSUM1_0 SUM1 s1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOSUM1_0 SUM1 s1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNSUM0A s0 int2 x0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0B x0 CIN1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0C s0 int1 y0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0D y0 CIN0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0Q s0 SUM0 h0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0H h0 int3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPSUM0R s0 int3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0Q s0 SUM0 sp0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0C sp0 int1 m0s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0D sp0 CIN0 m0s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0A m0s int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0B m0s CIN1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOSUM0_0 SUM0 s0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOSUM0_0 SUM0 s0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNCOUT1A c1 int2 z1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT1B z1 CIN1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT1E c1 E3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCOUT1A w1 int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT1B w1 CIN1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT1E c1 E3 w1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOCOUT1_0 COUT1 c1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOCOUT1_0 COUT1 c1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNCOUT0A c0 int2 z0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT0B z0 CIN0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT0E c0 E0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCOUT0A w0 int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT0B w0 CIN0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT0E c0 E0 w0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOCOUT0_0 COUT0 c0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOCOUT0_0 COUT0 c0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__eofa_2 E0 E1 E2 E3 CIN0 CIN1 VGND VNB VPB VPWR SUM0 SUM1 COUT0 COUT1
XMNE0 n1 E0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNE3 n1 E3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPE0 p1 E0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPE3 n1 E3 p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNE1 n2 E1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNE2 n2 E2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPE1 p2 E1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPE2 n2 E2 p2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNK1 int3 n1 nk VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMNK2 nk n2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMPK1 int3 n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPK2 int3 n2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNI1_0 int1 n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPI1_0 int1 n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNI2_0 int2 n2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPI2_0 int2 n2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNI2_1 int2 n2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPI2_1 int2 n2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNSUM1A s1 int2 x1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1B x1 CIN0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1C s1 int1 y1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1D y1 CIN1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1Q s1 SUM1 h1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM1H h1 int3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPSUM1R s1 int3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1Q s1 SUM1 sp1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1C sp1 int1 m1s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1D sp1 CIN1 m1s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1A m1s int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM1B m1s CIN0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOSUM1_0 SUM1 s1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOSUM1_0 SUM1 s1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOSUM1_1 SUM1 s1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOSUM1_1 SUM1 s1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNSUM0A s0 int2 x0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0B x0 CIN1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0C s0 int1 y0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0D y0 CIN0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0Q s0 SUM0 h0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNSUM0H h0 int3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPSUM0R s0 int3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0Q s0 SUM0 sp0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0C sp0 int1 m0s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0D sp0 CIN0 m0s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0A m0s int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPSUM0B m0s CIN1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOSUM0_0 SUM0 s0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOSUM0_0 SUM0 s0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOSUM0_1 SUM0 s0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOSUM0_1 SUM0 s0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNCOUT1A c1 int2 z1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT1B z1 CIN1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT1E c1 E3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCOUT1A w1 int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT1B w1 CIN1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT1E c1 E3 w1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOCOUT1_0 COUT1 c1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOCOUT1_0 COUT1 c1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOCOUT1_1 COUT1 c1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOCOUT1_1 COUT1 c1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNCOUT0A c0 int2 z0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT0B z0 CIN0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMNCOUT0E c0 E0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPCOUT0A w0 int2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT0B w0 CIN0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMPCOUT0E c0 E0 w0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOCOUT0_0 COUT0 c0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOCOUT0_0 COUT0 c0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNOCOUT0_1 COUT0 c0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPOCOUT0_1 COUT0 c0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT ovtac_hv__tap_1 VGND VPWR
.ENDS

.SUBCKT ovtac_hv__fill_1 VGND VNB VPB VPWR
.ENDS

.SUBCKT ovtac_hv__fill_2 VGND VNB VPB VPWR
.ENDS

.SUBCKT ovtac_hv__fill_3 VGND VNB VPB VPWR
.ENDS

.SUBCKT ovtac_hv__fill_4 VGND VNB VPB VPWR
.ENDS
