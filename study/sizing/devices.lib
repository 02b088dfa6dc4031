* Two-finger unit devices (W = 1.0 um as 2 x 0.5 um) for each flavour

* Drain and source areas and perimeters are those of two fingers with a shared drain and
* 0.29 um contacted diffusion, so the schematic bench sees a junction load close to layout.

.lib lvt
.subckt nunit d g s b l=0.5
X d g s b sky130_fd_pr__nfet_01v8_lvt w=1.0 nf=2 l={l} ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends
.subckt punit d g s b l=0.5
X d g s b sky130_fd_pr__pfet_01v8_lvt w=1.0 nf=2 l={l} ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends
.endl lvt

.lib svt
.subckt nunit d g s b l=0.5
X d g s b sky130_fd_pr__nfet_01v8 w=1.0 nf=2 l={l} ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends
.subckt punit d g s b l=0.5
X d g s b sky130_fd_pr__pfet_01v8 w=1.0 nf=2 l={l} ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends
.endl svt

.lib hvt
.subckt nunit d g s b l=0.5
X d g s b sky130_fd_pr__nfet_01v8 w=1.0 nf=2 l={l} ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends
.subckt punit d g s b l=0.5
X d g s b sky130_fd_pr__pfet_01v8_hvt w=1.0 nf=2 l={l} ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends
.endl hvt
