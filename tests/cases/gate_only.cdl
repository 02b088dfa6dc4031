* starved inverter whose bias node reaches only a gate
.subckt starved A Y VGND VNB
M1 Y A tail VNB nch w=1u l=0.15u
M2 tail bias VGND VNB nch w=1u l=0.15u
.ends
