* ovt_celem2 with one L for each device group, over the unit devices of devices.lib

.subckt celem2 A B VGND VNB VPB VPWR Y lmn=0.5 lmp=0.5 lfn=0.5 lfp=0.5 lin=0.5 lip=0.5

* main stacks
XMNB n1 B VGND VNB nunit l={lmn}
XMNA Y_N A n1 VNB nunit l={lmn}
XMPB p1 B VPWR VPB punit l={lmp}
XMPA Y_N A p1 VPB punit l={lmp}

* feedback
XMNY Y_N Y n2 VNB nunit l={lfn}
XMNFA n2 A VGND VNB nunit l={lfn}
XMNFB n2 B VGND VNB nunit l={lfn}
XMPY Y_N Y p2 VPB punit l={lfp}
XMPFA p2 A VPWR VPB punit l={lfp}
XMPFB p2 B VPWR VPB punit l={lfp}

* output inverter
XMNI Y Y_N VGND VNB nunit l={lin}
XMPI Y Y_N VPWR VPB punit l={lip}
.ends

.subckt ring_inv A VGND VNB VPB VPWR Y lin=0.5 lip=0.5
XMNI Y A VGND VNB nunit l={lin}
XMPI Y A VPWR VPB punit l={lip}
.ends
