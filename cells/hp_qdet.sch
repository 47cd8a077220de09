v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=ib_det}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=ip}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=in}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=qp}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=qn}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=swap}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=strobe}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=dec}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH
W=20
L=0.15
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {header for muxes and gates, off at pd=1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CDIG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l5 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {0.8p holds vdig through the gates' edges} 3240 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=XPDB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=pd_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPD
W=20
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt diode, 10 uA from ib_det at about 0.7 V, as in hp_cp} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pulls the PMOS bias off} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPM
W=20
L=2
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2x MPD, 20 uA into MND} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MND
W=8
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NMOS diode, same size as MNT} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNP
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {pulls the NMOS bias off} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNT
W=8
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {preamp tail, 20 uA, wide for a low saturation voltage} 2840 40 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 0 300 0 0 {name=XMA1 VGND=vss VNB=vss VPB=vdd VPWR=vdig prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 280 0 0 {name=l33 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -40 320 0 0 {name=l34 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} -40 360 0 0 {name=l35 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 40 300 0 0 {name=l36 sig_type=std_logic lab=xa1}
T {gate A leading pin: I+ then Q-} 40 340 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 400 300 0 0 {name=XMA2 VGND=vss VNB=vss VPB=vdd VPWR=vdig prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 280 0 0 {name=l37 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 360 320 0 0 {name=l38 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 360 360 0 0 {name=l39 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 440 300 0 0 {name=l40 sig_type=std_logic lab=xa2}
T {gate A lagging pin: Q+ then I+} 440 340 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 800 300 0 0 {name=XMB1 VGND=vss VNB=vss VPB=vdd VPWR=vdig prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 280 0 0 {name=l41 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 760 320 0 0 {name=l42 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 760 360 0 0 {name=l43 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 840 300 0 0 {name=l44 sig_type=std_logic lab=xb1}
T {gate B leading pin: Q+ then I-} 840 340 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 1200 300 0 0 {name=XMB2 VGND=vss VNB=vss VPB=vdd VPWR=vdig prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 280 0 0 {name=l45 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l46 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l47 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l48 sig_type=std_logic lab=xb2}
T {gate B lagging pin: I- then Q-} 1240 340 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1600 300 0 0 {name=XGA VGND=vss VNB=vss VPB=vdd VPWR=vdig prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l49 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l50 sig_type=std_logic lab=xa2}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l51 sig_type=std_logic lab=ga}
T {same cell, pins and load as XGB} 1640 340 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 2000 300 0 0 {name=XGB VGND=vss VNB=vss VPB=vdd VPWR=vdig prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l52 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l53 sig_type=std_logic lab=xb2}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l54 sig_type=std_logic lab=gb}
T {same as XGA} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RA1
W=0.35
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l55 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 0 630 0 0 {name=l56 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l57 sig_type=std_logic lab=vss}
T {20k, well above the gate's output resistance} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CA1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l58 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 400 630 0 0 {name=l59 sig_type=std_logic lab=vss}
T {0.8p, 16 ns with RA1} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RA2
W=0.35
L=71
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l60 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 800 630 0 0 {name=l61 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 780 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {80k, 4x RA1 so the second section barely loads the first} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CA2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l63 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l64 sig_type=std_logic lab=vss}
T {0.2p, 16 ns with RA2, ripple under 0.1 deg at 0.2 GHz} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RB1
W=0.35
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l65 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l66 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l67 sig_type=std_logic lab=vss}
T {same as RA1} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CB1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l68 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l69 sig_type=std_logic lab=vss}
T {same as CA1} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RB2
W=0.35
L=71
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l70 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l71 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {same as RA2} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=CB2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l73 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l74 sig_type=std_logic lab=vss}
T {same as CA2} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MN1
W=4
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l75 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 900 0 0 {name=l76 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 20 930 0 0 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 900 0 0 {name=l78 sig_type=std_logic lab=vss}
T {lvt input pair, keeps the tail above 0.2 V with inputs near 0.7 V at ff_cold} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MN2
W=4
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l79 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l80 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 900 0 0 {name=l82 sig_type=std_logic lab=vss}
T {same as MN1} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RLA
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 930 0 0 {name=l84 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 780 900 0 0 {name=l85 sig_type=std_logic lab=vss}
T {40k load, outputs near vdd-0.4 V for the latch pair} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RLB
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l87 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {same as RLA} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CPA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l89 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l90 sig_type=std_logic lab=vss}
T {0.2p against latch kickback, preamp pole near 20 MHz with RLA} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CPB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l91 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l92 sig_type=std_logic lab=vss}
T {same as CPA} 2040 940 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 0 1200 0 0 {name=XCK VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l93 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l94 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l95 sig_type=std_logic lab=ck}
T {strobe held low at pd=1} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M0
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l96 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l97 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l99 sig_type=std_logic lab=vss}
T {latch tail} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MI1
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l100 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l101 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l102 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l103 sig_type=std_logic lab=vss}
T {small to limit kickback, offset cancels with swap} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MI2
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l104 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l105 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l106 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l107 sig_type=std_logic lab=vss}
T {same as MI1} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MX1
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l108 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l109 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l110 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l111 sig_type=std_logic lab=vss}
T {cross-coupled pair} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MX2
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l112 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l113 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l114 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l115 sig_type=std_logic lab=vss}
T {same as MX1} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MP1
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l116 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l117 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {cross-coupled pair} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MP2
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l120 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l121 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {same as MP1} 2840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MR1
W=0.5
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l124 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l125 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {reset while strobe is low} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MR2
W=0.5
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l128 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l129 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {same as MR1} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MR3
W=0.5
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l132 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l133 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {same as MR1} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MR4
W=0.5
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l136 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l137 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {same as MR1} 1240 1540 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 1500 0 0 {name=XB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 1500 0 0 {name=l140 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1640 1500 0 0 {name=l141 sig_type=std_logic lab=o1_n}
T {equal loads on o1 and o2 whatever the stored state, else the latch leans to it} 1640 1540 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 1500 0 0 {name=XB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 1500 0 0 {name=l142 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2040 1500 0 0 {name=l143 sig_type=std_logic lab=o2_n}
T {same as XB1} 2040 1540 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2400 1500 0 0 {name=XS1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 1480 0 0 {name=l144 sig_type=std_logic lab=o2_n}
C {devices/lab_pin.sym} 2340 1520 0 0 {name=l145 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2460 1500 0 0 {name=l146 sig_type=std_logic lab=q_n}
T {set when gate A averages higher} 2440 1540 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2800 1500 0 0 {name=XS2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2740 1480 0 0 {name=l147 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} 2740 1520 0 0 {name=l148 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2860 1500 0 0 {name=l149 sig_type=std_logic lab=q}
C {sky130_stdcells/inv_1.sym} 3200 1500 0 0 {name=XO VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3160 1500 0 0 {name=l150 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 3240 1500 0 0 {name=l151 sig_type=std_logic lab=dec}
C {devices/capa.sym} 0 1800 0 0 {name=Cw_ip
m=1
value=4f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l152 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=Cw_in
m=1
value=4f}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l154 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=Cw_qp
m=1
value=4f}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l156 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw_qn
m=1
value=4f}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l158 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw_swap
m=1
value=8f}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l160 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1800 0 0 {name=Cw_pd
m=1
value=8f}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l162 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1800 0 0 {name=Cw_xa1
m=1
value=2f}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l164 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 1800 0 0 {name=Cw_xa2
m=1
value=2f}
C {devices/lab_pin.sym} 2800 1770 0 0 {name=l166 sig_type=std_logic lab=xa2}
C {devices/lab_pin.sym} 2800 1830 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2100 0 0 {name=Cw_xb1
m=1
value=2f}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l168 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2100 0 0 {name=Cw_xb2
m=1
value=2f}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l170 sig_type=std_logic lab=xb2}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2100 0 0 {name=Cw_ga
m=1
value=5f}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l172 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2100 0 0 {name=Cw_gb
m=1
value=5f}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l174 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2100 0 0 {name=Cw_fa
m=1
value=5f}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l176 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2100 0 0 {name=Cw_fb
m=1
value=5f}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l178 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 2100 0 0 {name=Cw_va
m=1
value=5f}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l180 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 2100 0 0 {name=Cw_vb
m=1
value=5f}
C {devices/lab_pin.sym} 2800 2070 0 0 {name=l182 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2800 2130 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=Cw_ib_det
m=1
value=5f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l184 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=Cw_nb
m=1
value=5f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l186 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2400 0 0 {name=Cw_tail
m=1
value=5f}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l188 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=Cw_pa
m=1
value=5f}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l190 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2400 0 0 {name=Cw_pb
m=1
value=5f}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l192 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2400 0 0 {name=Cw_strobe
m=1
value=2f}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l194 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 2400 0 0 {name=Cw_ck
m=1
value=10f}
C {devices/lab_pin.sym} 2400 2370 0 0 {name=l196 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2400 2430 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 2400 0 0 {name=Cw_o1
m=1
value=2f}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l198 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2800 2430 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2700 0 0 {name=Cw_o2
m=1
value=2f}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l200 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2700 0 0 {name=Cw_o1_n
m=1
value=2f}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l202 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2700 0 0 {name=Cw_o2_n
m=1
value=2f}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l204 sig_type=std_logic lab=o2_n}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2700 0 0 {name=Cw_q
m=1
value=4f}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l206 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2700 0 0 {name=Cw_q_n
m=1
value=4f}
C {devices/lab_pin.sym} 1600 2670 0 0 {name=l208 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2700 0 0 {name=Cw_dec
m=1
value=2f}
C {devices/lab_pin.sym} 2000 2670 0 0 {name=l210 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 2000 2730 0 0 {name=l211 sig_type=std_logic lab=vss}
