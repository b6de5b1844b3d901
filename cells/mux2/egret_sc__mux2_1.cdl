* egret_sc__mux2_1: X = S ? A1 : A0; 12 transistors.
* Written by hand from the schematic, not from the layout: the select inverter S -> SB, an
* AOI22 xb = !(A1&S | A0&SB) and the output inverter xb -> X.  nfets the row split's 0.59,
* pfets 0.63 (li.5 above and below every p licon, egret/layout/mux2.py).
.SUBCKT egret_sc__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMNI SB S VGND VNB sky130_fd_pr__nfet_01v8 W=0.59 L=0.15
XMPI SB S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XMN1 xb A1 m1 VNB sky130_fd_pr__nfet_01v8 W=0.59 L=0.15
XMNS m1 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.59 L=0.15
XMN0 xb A0 m0 VNB sky130_fd_pr__nfet_01v8 W=0.59 L=0.15
XMNB m0 SB VGND VNB sky130_fd_pr__nfet_01v8 W=0.59 L=0.15
XMP1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XMPS pm S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XMP0 xb A0 pm VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XMPB xb SB pm VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XMNO X xb VGND VNB sky130_fd_pr__nfet_01v8 W=0.59 L=0.15
XMPO X xb VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
.ENDS
