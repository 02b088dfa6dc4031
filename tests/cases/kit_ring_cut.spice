* hand-written case: kit ring cut with capacitor lines in Magic's format
X0 kit_ring_n0 kit_ring_n6 nand_mid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 kit_ring_n1 kit_ring_n0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 kit_ring_n1 kit_ring_n0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 kit_ring_n0 VGND 1.25f
C1 kit_ring_n0 kit_ring_n1 0.2f
C2 kit_ring_n1 VGND 0.95f
C3 kit_ring_n2 VGND 1.1f
C4 kit_ring_n2 VPWR 0
C5 kit_ring_n3 kit_ring_n4 0.0123f
C6 kit_ring_n3 VGND 0.31f
C7 kit_ring_n4 VGND 0.88f
C8 kit_ring_n5 VPWR 0.4f
C9 kit_ring_n5 VGND 0.6f
C10 kit_ring_n6 VGND 2.5f
C11 kit_ring_n6 kit_ring_n0 0.15f
C12 VPWR VGND 0.12p
