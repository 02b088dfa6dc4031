* ovt_celem2_ref: Muller C-element Y = C(A, B), reference sizing
*
* Every device is the reference listing's sky130_fd_pr__*_01v8_lvt at W = 1.0 um,
* L = 0.5 um, drawn as two 0.5 um fingers. Y_N is the inner node. Unlike the printed
* Celement2 listing, both feedback pairs are connected: n2 and p2 close the keeper
* through Y, so Y_N is driven in every state.
*
* Sizes are in um (scale 1e-6).

.subckt ovt_celem2_ref A B VGND VNB VPB VPWR Y

* series pull-down and pull-up, B at the rails
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMNA Y_N A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMPA Y_N A p1 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* feedback through Y and the parallel pairs
XMNY Y_N Y n2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMNFA n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMNFB n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPY Y_N Y p2 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMPFA p2 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMPFB p2 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* output inverter
XMNI Y Y_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPI Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

.ends
