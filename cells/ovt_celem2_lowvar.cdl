* ovt_celem2_lowvar: Muller C-element Y = C(A, B), low-spread sizing
*
* Same topology and layout order as ovt_celem2_ref, with sky130_fd_pr__nfet_01v8 and
* pfet_01v8_hvt, every W = 1.0 um drawn as two 0.5 um fingers. The hvt pfets let the cell
* carry the kit's full HVTP band, so it abuts like a kit cell in any row and flip.
*
* device group        L (um)  reason
* main stacks           1.0   they set the delay, and the long channel lowers the
*                             period's corner spread and mismatch
* output inverter       1.0   also in the signal path, same reason
* feedback and keeper   0.5   they only hold the state, so they stay short to keep
*                             the load on Y_N and Y small
*
* The choice comes from the ring study in study/sizing (candidate 9).
*
* Sizes are in um (scale 1e-6).

.subckt ovt_celem2_lowvar A B VGND VNB VPB VPWR Y

* series pull-down and pull-up, B at the rails
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMNA Y_N A n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0
XMPA Y_N A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* feedback through Y and the parallel pairs
XMNY Y_N Y n2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMNFA n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMNFB n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMPY Y_N Y p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMPFA p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMPFB p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5

* output inverter
XMNI Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMPI Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

.ends
