* egret_sc__acff_1: rising-edge D flip-flop, Q = D at CLK rising; 22 transistors.
* Written by hand from the schematic, not from the layout.  An adaptive-coupling flip-flop
* (ACFF) after Teh et al., ISSCC 2011, as the reference papers' text describes it (their
* figures did not survive): a reconstruction, no local clock buffer, four devices on CLK
* (XMP1, XMP2, XMN5, XMN6).
* - input inverter D -> DB;
* - master write, open while CLK = 0: p pass gates D -> M (XMP1) and DB -> MB (XMP2);
* - master latch: inverter M -> MB; inverter MB -> M whose pull-up source a1 reaches VPWR
*   through an adaptive-coupling element (XMP5 || XMN3, gated by DB) and whose pull-down
*   source b1 reaches VGND through another (XMP6 || XMN4, gated by DB): the element is
*   weak exactly when D writes the master against it;
* - master to slave, open while CLK = 1: n pass gate MB -> S (XMN5);
* - slave write, gate-coupled: the foot F (XMN6, CLK) under XMN7 (MB pulls Q low) and XMN8
*   (M pulls S low);
* - slave latch: output inverter S -> Q; keeper Q -> S whose pull-down source c1 reaches
*   VGND through an adaptive-coupling pair (XMN11 || XMP9, gated by M).
.SUBCKT egret_sc__acff_1 CLK D Q VGND VNB VPB VPWR
* input inverter
XMN0 DB D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0 DB D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* master write, open while CLK = 0
XMP1 D CLK M VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMP2 DB CLK MB VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* master inverter M -> MB
XMN1 MB M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 MB M VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* master feedback MB -> M through the adaptive-coupling elements
XMP4 M MB a1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN2 M MB b1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 a1 DB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN3 a1 DB VPWR VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 b1 DB VGND VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN4 b1 DB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* master to slave, open while CLK = 1
XMN5 MB CLK S VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* slave write: the clocked foot, Q pulled low by MB, S pulled low by M
XMN6 F CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7 Q MB F VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN8 S M F VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter S -> Q
XMN9 Q S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7 Q S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* slave keeper Q -> S, its pull-down through the adaptive-coupling pair
XMP8 S Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN10 S Q c1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN11 c1 M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP9 c1 M VGND VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
