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
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1_0 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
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

.SUBCKT ovtac_hv__tap_1 VGND VPWR
.ENDS

.SUBCKT ovtac_hv__fill_1 VGND VNB VPB VPWR
.ENDS

.SUBCKT ovtac_hv__fill_2 VGND VNB VPB VPWR
.ENDS

.SUBCKT ovtac_hv__fill_4 VGND VNB VPB VPWR
.ENDS
