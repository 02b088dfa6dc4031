* the last device lost its l= key
.subckt stack2 A B Y VGND VNB
XMN1 Y A mid VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMN2 mid B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 0.5
.ends
