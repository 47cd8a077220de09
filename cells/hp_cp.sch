v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=ib_cp}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=up}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=hold}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vmid}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vctrl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {lvt diode for headroom at vctrl=1.3, 10 uA from ib_cp} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPM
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
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {1x copy into the NMOS diode} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RM
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 800 30 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {30k lifts MPM drain near the MPB diode level, 2 % static error without it; 40k overshot by 0.15 V at 1.71 V, ff, 105 C} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB
W=10
L=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NMOS diode, 10 uA, L=4 for output resistance} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPS
W=20
L=2
nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l25 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {5x MPB, 50 uA UP source} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNS
W=10
L=4
nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l29 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {5x MNB, 50 uA DN sink} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPU
W=4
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
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {UP switch, min L, keeps MPS saturated at vctrl=1.1 and vdd=1.71} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPUD
W=4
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
C {devices/lab_pin.sym} 420 330 0 0 {name=l37 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=upd}
C {devices/lab_pin.sym} 420 270 0 0 {name=l39 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {same as MPU} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MND
W=2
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
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {DN switch, min L, half MPU for the mobility} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNDD
W=2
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
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l47 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {same as MND} 1240 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1600 300 0 0 {name=XRUN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l49 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l50 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l51 sig_type=std_logic lab=run}
C {sky130_stdcells/nand2_1.sym} 2000 300 0 0 {name=XUPB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l52 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l53 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l54 sig_type=std_logic lab=upb}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=XUPD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 600 0 0 {name=l55 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 40 600 0 0 {name=l56 sig_type=std_logic lab=upd}
C {sky130_stdcells/and2_1.sym} 400 600 0 0 {name=XDNI VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 580 0 0 {name=l57 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 340 620 0 0 {name=l58 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 460 600 0 0 {name=l59 sig_type=std_logic lab=dni}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=XDNB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 600 0 0 {name=l60 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 840 600 0 0 {name=l61 sig_type=std_logic lab=dnb}
C {sky130_stdcells/inv_1.sym} 1200 600 0 0 {name=XHOLDB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l63 sig_type=std_logic lab=holdb}
C {sky130_stdcells/inv_1.sym} 1600 600 0 0 {name=XPDB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l64 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l65 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNH
W=2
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
C {devices/lab_pin.sym} 2020 570 0 0 {name=l66 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l67 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l68 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l69 sig_type=std_logic lab=vss}
T {hold gate, about 1 kOhm with MPH} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPH
W=4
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
C {devices/lab_pin.sym} 20 930 0 0 {name=l70 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 900 0 0 {name=l71 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 20 870 0 0 {name=l72 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 900 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {hold gate, 2x MNH for the PMOS mobility} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPPD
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
C {devices/lab_pin.sym} 420 930 0 0 {name=l74 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 380 900 0 0 {name=l75 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 870 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {pulls the PMOS bias off} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNPD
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
C {devices/lab_pin.sym} 820 870 0 0 {name=l78 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 900 0 0 {name=l79 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 930 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l81 sig_type=std_logic lab=vss}
T {pulls the NMOS bias off} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNT
W=5
L=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l82 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l83 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l85 sig_type=std_logic lab=vss}
T {half MNB, 5 uA tail} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MN1
W=4
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l86 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l87 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l88 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l89 sig_type=std_logic lab=vss}
T {lvt input pair, covers vctrl above 0.6 V} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MN2
W=4
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l90 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l91 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l92 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l93 sig_type=std_logic lab=vss}
T {same as MN1} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP1
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l94 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l95 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {load mirror} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MP2
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l98 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l99 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {same as MP1} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MPT
W=10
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
C {devices/lab_pin.sym} 820 1230 0 0 {name=l102 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l103 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l105 sig_type=std_logic lab=vdd}
T {half MPB, 5 uA tail} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MP3
W=8
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l106 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l107 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l108 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {lvt input pair, covers vctrl below 0.9 V} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MP4
W=8
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l110 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l111 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l112 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {same as MP3} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN3
W=1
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
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l114 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l115 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l117 sig_type=std_logic lab=vss}
T {load mirror} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN4
W=1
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
C {devices/lab_pin.sym} 20 1470 0 0 {name=l118 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l119 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l121 sig_type=std_logic lab=vss}
T {same as MN3} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CDUM model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l122 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l123 sig_type=std_logic lab=vss}
T {0.5p holds vdum while the buffer slews, sets its dominant pole} 440 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1500 0 0 {name=Cw_ib_cp
m=1
value=5f}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l124 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1500 0 0 {name=Cw_nb
m=1
value=5f}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l126 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1500 0 0 {name=Cw_nm
m=1
value=5f}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l128 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1500 0 0 {name=Cw_sp
m=1
value=5f}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l130 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1800 0 0 {name=Cw_sn
m=1
value=5f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l132 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=Cw_vdum
m=1
value=5f}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l134 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=Cw_tn
m=1
value=5f}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l136 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw_tp
m=1
value=5f}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l138 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw_an
m=1
value=5f}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l140 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1800 0 0 {name=Cw_ap
m=1
value=5f}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l142 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2100 0 0 {name=Cw_run
m=1
value=4f}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l144 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2100 0 0 {name=Cw_upb
m=1
value=4f}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l146 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2100 0 0 {name=Cw_upd
m=1
value=2f}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l148 sig_type=std_logic lab=upd}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2100 0 0 {name=Cw_dni
m=1
value=4f}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l150 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2100 0 0 {name=Cw_dnb
m=1
value=2f}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l152 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2100 0 0 {name=Cw_holdb
m=1
value=2f}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l154 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=Cw_pdb
m=1
value=2f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l156 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l157 sig_type=std_logic lab=vss}
