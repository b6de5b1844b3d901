* egret_sc__inv_1: Y = !A, 2 transistors. Written by hand from the schematic, not from the layout.
* Widths are the row split (egret/tech/row.py, cells/inv/row_split.md): nfet 0.59, pfet 0.67.
.SUBCKT egret_sc__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.59 L=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.67 L=0.15
.ENDS
