* two-high nfet stack with the lower drain moved from mid to Y

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param unit_w=1.0

.SUBCKT stack2 A B Y VGND VNB
XMN1 Y A mid VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 $ upper device
* the lower device is split over continuation lines
XMN2 Y
+ B VGND VNB sky130_fd_pr__nfet_01v8_lvt
+ w = 1.0u l=500n
.ENDS stack2
