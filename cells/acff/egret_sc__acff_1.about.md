The topology is a reconstruction. The adaptive-coupling flip-flop was published by Teh et al. (ISSCC 2011) and is described in the reference papers this library follows (Maruoka et al. 2018; Maheshwari), but their schematics did not survive; this cell was rebuilt from their text and simulated on SKY130 before it was drawn. CLK drives exactly four gates and there is no local clock buffer: the master's p pass gates XMP1 (D -> M) and XMP2 (DB -> MB), open while CLK = 0; the n pass gate XMN5 (MB -> S), open while CLK = 1; and the slave's clocked foot XMN6, under the gate-coupled write devices XMN7 (MB pulls Q low) and XMN8 (M pulls S low). The master's feedback inverter reaches its rails through adaptive-coupling elements gated by DB (XMP5 || XMN3 to VPWR, XMP6 || XMN4 to VGND), and the slave keeper's pull-down through one gated by M (XMN11 || XMP9): each is weak exactly while the latch is written against it. All 22 devices are 0.42 um wide.
