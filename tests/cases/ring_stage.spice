* one stage of a two-stage test ring, to check which devices count as local to o1p
.subckt hp_ring vreg vss pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n
XMP1 o1p o2p vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMN1 o1p o2p tail1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMT1 tail1 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.7 W=5 nf=1 m=1
XC1 o1p sw1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XMS1 sw1 band[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XMP2 o2p o1p vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMN2 o2p o1p tail2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMT2 tail2 nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.7 W=5 nf=1 m=1
XMB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.7 W=1 nf=1 m=1
XRB vreg nb vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
Cw o1p vss 20f m=1
.ends
