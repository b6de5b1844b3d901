* egret_sc__einvp_1: Z = !A while TE = 1, high impedance while TE = 0; 6 transistors.
* Written by hand from the schematic, not from the layout: the enable inverter TE -> TEB and
* the stack Z-A-nx-TE-VGND / Z-A-px-TEB-VPWR.  nfets 0.55 (the band's poly bar and jog need
* the room, egret/layout/einvp.py), pfets the row split's 0.67.
.SUBCKT egret_sc__einvp_1 A TE VGND VNB VPB VPWR Z
XMN0 Z A nx VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XMN1 nx TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XMP0 Z A px VPB sky130_fd_pr__pfet_01v8 W=0.67 L=0.15
XMP1 px TEB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.67 L=0.15
XMNI TEB TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XMPI TEB TE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.67 L=0.15
.ENDS
