* every port touched once, no inner node
.subckt pulldown A Y VGND VNB
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
