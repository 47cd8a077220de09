v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -400 -340 0 0 {name=p_ib_cp lab=ib_cp}
C {devices/opin.sym} -400 -320 0 0 {name=p_ib_buf lab=ib_buf}
C {devices/opin.sym} -400 -300 0 0 {name=p_ib_det lab=ib_det}
C {devices/opin.sym} -400 -280 0 0 {name=p_vref_reg lab=vref_reg}
C {devices/opin.sym} -400 -260 0 0 {name=p_vmid lab=vmid}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPDI
W=1
L=0.15
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNDI
W=0.42
L=0.15
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP1
W=10
L=4
mult=32
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 80 for a low vdsat, L=4 for output resistance} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP2
W=10
L=4
mult=32
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode, same as MP1} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MPC
W=10
L=0.5
mult=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lvt cascode, gate on pb, keeps MP1 drain about 0.4 V under vdd} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1
W=8
L=2
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {unit device, 10 uA, long L for the output mirrors} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN2
W=8
L=2
mult=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vss}
T {4x unit, delta Vgs across R1} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 220 0 0 {name=MNC
W=8
L=1
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 340 220 0 0 {name=l30 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 380 250 0 1 {name=l31 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 380 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {lvt cascode, keeps MN2 out of triode at ss, 105 C} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MP4
W=10
L=4
mult=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 250 0 1 {name=l35 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 740 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {quarter of MP1} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MCB
W=0.42
L=2
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l37 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l38 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {strong inversion, puts ncb near 0.9 V} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 220 0 0 {name=R1
W=1.41
L=26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 190 0 0 {name=l41 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1440 250 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l43 sig_type=std_logic lab=vss}
T {about 7 kOhm, 10 uA at tt} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MS1
W=0.42
L=20
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l45 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l46 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA, off in power-down} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MS2
W=1
L=1
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l48 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} -20 440 0 0 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l51 sig_type=std_logic lab=vss}
T {clears st once the core runs} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MS3
W=2
L=0.5
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 1 {name=l52 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 340 440 0 0 {name=l53 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 380 470 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 440 0 1 {name=l55 sig_type=std_logic lab=vss}
T {pulls pb down from the zero state} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MS4
W=0.42
L=0.15
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 1 {name=l56 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 700 440 0 0 {name=l57 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 740 470 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 440 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MD1
W=0.42
L=0.15
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l60 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l61 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=MD2
W=0.42
L=0.15
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l65 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MO1
W=8
L=2
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l68 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l69 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l71 sig_type=std_logic lab=vss}
T {same as MN1} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MO2
W=8
L=2
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l72 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} -20 660 0 0 {name=l73 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 690 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l75 sig_type=std_logic lab=vss}
T {same as MN1} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MO3
W=8
L=2
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 1 {name=l76 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} 340 660 0 0 {name=l77 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 690 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 660 0 1 {name=l79 sig_type=std_logic lab=vss}
T {same as MN1} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MP3
W=10
L=4
mult=64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 660 0 0 {name=l81 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 690 0 1 {name=l82 sig_type=std_logic lab=vref_reg}
C {devices/lab_pin.sym} 740 660 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {2x MP1, 20 uA charges both regulator gate filters in the start-up window, saturated down to 0.25 V} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 660 0 0 {name=MR
W=17
L=1
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l84 sig_type=std_logic lab=vref_reg}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l85 sig_type=std_logic lab=vref_reg}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l86 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l87 sig_type=std_logic lab=nx}
T {replica of the hp_reg follower at its density (1.2 uA/um, L=1), low density buys MP3 its headroom, own p-well, body to source} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 660 0 0 {name=R2
W=1.41
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l88 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1440 690 0 0 {name=l89 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l90 sig_type=std_logic lab=vss}
T {about 9.5 kOhm at 20 uA, the PTAT part of vreg} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MDV
W=20
L=1
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l91 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l92 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l94 sig_type=std_logic lab=vss}
T {weak-inversion diode at 1 uA/um, the CTAT part of vreg} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RM
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l95 sig_type=std_logic lab=vref_reg}
C {devices/lab_pin.sym} 0 910 0 0 {name=l96 sig_type=std_logic lab=vmg}
C {devices/lab_pin.sym} -20 880 0 0 {name=l97 sig_type=std_logic lab=vss}
T {about 100 kOhm with CM, removes the vdd ripple on vref_reg} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 880 0 0 {name=CM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 850 0 0 {name=l98 sig_type=std_logic lab=vmg}
C {devices/lab_pin.sym} 360 910 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 880 0 0 {name=MVM
W=15
L=0.5
mult=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 880 0 0 {name=l101 sig_type=std_logic lab=vmg}
C {devices/lab_pin.sym} 740 910 0 1 {name=l102 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 740 880 0 1 {name=l103 sig_type=std_logic lab=vmid}
T {1.6x the replica's W/L density puts vmid near 0.84 V at tt, own p-well} 760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MVS
W=8
L=2
mult=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l104 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l105 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l107 sig_type=std_logic lab=vss}
T {40 uA sink} 1120 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 880 0 0 {name=CVM model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1440 850 0 0 {name=l108 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1440 910 0 0 {name=l109 sig_type=std_logic lab=vss}
T {about 11 pF decoupling} 1480 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 880 0 0 {name=Cw_pb
m=1
value=5f}
C {devices/lab_pin.sym} 1800 850 0 0 {name=l110 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1800 910 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=Cw_nb
m=1
value=5f}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l112 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 1100 0 0 {name=Cw_nq
m=1
value=5f}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l114 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1100 0 0 {name=Cw_nc
m=1
value=5f}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l116 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 1100 0 0 {name=Cw_ncb
m=1
value=5f}
C {devices/lab_pin.sym} 1080 1070 0 0 {name=l118 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 1080 1130 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1100 0 0 {name=Cw_ns
m=1
value=5f}
C {devices/lab_pin.sym} 1440 1070 0 0 {name=l120 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1440 1130 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1100 0 0 {name=Cw_st
m=1
value=5f}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l122 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1320 0 0 {name=Cw_nx
m=1
value=5f}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l124 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 1320 0 0 {name=Cw_nm
m=1
value=5f}
C {devices/lab_pin.sym} 360 1290 0 0 {name=l126 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1320 0 0 {name=Cw_vmg
m=1
value=5f}
C {devices/lab_pin.sym} 720 1290 0 0 {name=l128 sig_type=std_logic lab=vmg}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 1320 0 0 {name=Cw_vref_reg
m=1
value=5f}
C {devices/lab_pin.sym} 1080 1290 0 0 {name=l130 sig_type=std_logic lab=vref_reg}
C {devices/lab_pin.sym} 1080 1350 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1320 0 0 {name=Cw_vmid
m=1
value=5f}
C {devices/lab_pin.sym} 1440 1290 0 0 {name=l132 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1440 1350 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1320 0 0 {name=Cw_ib_cp
m=1
value=5f}
C {devices/lab_pin.sym} 1800 1290 0 0 {name=l134 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1800 1350 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1540 0 0 {name=Cw_ib_buf
m=1
value=5f}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l136 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 1540 0 0 {name=Cw_ib_det
m=1
value=5f}
C {devices/lab_pin.sym} 360 1510 0 0 {name=l138 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} 360 1570 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1540 0 0 {name=Cw_pdb
m=1
value=2f}
C {devices/lab_pin.sym} 720 1510 0 0 {name=l140 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l141 sig_type=std_logic lab=vss}
