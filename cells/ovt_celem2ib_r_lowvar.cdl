* ovt_celem2ib_r_lowvar: Muller C-element Y = C(A, !B_N), Y = 0 while RESET_B = 0,
* low-spread sizing
*
* Same circuit and layout order as ovt_celem2ib_r_ref, with the device types and lengths
* of ovt_celem2_lowvar. Every W = 1.0 um is drawn as two 0.5 um fingers.
*
* device group            L (um)  reason
* main stacks, foot         1.0   in the signal path, as in ovt_celem2_lowvar; the
*                                 foot is in series with the main pull-down
* B_N inverter              1.0   also in the signal path
* output inverter           1.0   also in the signal path
* feedback and keeper       0.5   they only hold the state
* reset pfet                1.0   it shares its gate column with the foot
*
* Sizes are in um (scale 1e-6).

.subckt ovt_celem2ib_r_lowvar A B_N RESET_B VGND VNB VPB VPWR Y

* B from B_N
XMNBI B B_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMPBI B B_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* series pull-down and pull-up
XMNB n1 B foot VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMNA Y_N A n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0
XMPA Y_N A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* feedback through Y and the parallel pairs
XMNY Y_N Y n2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMNFA n2 A foot VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMNFB n2 B foot VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMPY Y_N Y p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMPFA p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMPFB p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5

* reset
XMNR foot RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMPR Y_N RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* output inverter
XMNI Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMPI Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

.ends
