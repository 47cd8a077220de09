v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vbuf}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=bypass}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=refin}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=o3p}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=o3n}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=ckp}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=ckn}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=ckdiv}
T {controls to vbuf level} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 60 0 0 {name=MPBYP1
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1 lab=bypass_b}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=bypass}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vbuf}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=vbuf}
T {a vdd-level gate keeps it off, no level shifter needed} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MNBYP1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=bypass_b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=bypass}
C {devices/lab_pin.sym} 20 250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 lab=vss}
T {static, minimum size} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 380 0 0 {name=MPBYP2
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l9 lab=bypass_buf}
C {devices/lab_pin.sym} -20 380 0 0 {name=l10 lab=bypass_b}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=vbuf}
C {devices/lab_pin.sym} 20 380 0 0 {name=l12 lab=vbuf}
T {static, minimum size} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 540 0 0 {name=MNBYP2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=bypass_buf}
C {devices/lab_pin.sym} -20 540 0 0 {name=l14 lab=bypass_b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 540 0 0 {name=l16 lab=vss}
T {static, minimum size} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MPREF1A
L=0.35
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l17 lab=ref_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l18 lab=refin}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=vbuf}
C {devices/lab_pin.sym} 20 700 0 0 {name=l20 lab=vbuf}
T {nand keeps refin off the vbuf rail unless bypass is set} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 860 0 0 {name=MPREF1B
L=0.35
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l21 lab=ref_b}
C {devices/lab_pin.sym} -20 860 0 0 {name=l22 lab=bypass}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=vbuf}
C {devices/lab_pin.sym} 20 860 0 0 {name=l24 lab=vbuf}
T {nand keeps refin off the vbuf rail unless bypass is set} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1020 0 0 {name=MNREF1A
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l25 lab=ref_b}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l26 lab=refin}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l27 lab=nd_ref1}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l28 lab=vss}
T {50 MHz only} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1180 0 0 {name=MNREF1B
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l29 lab=nd_ref1}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l30 lab=bypass}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l32 lab=vss}
T {50 MHz only} 60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1340 0 0 {name=MPREF2
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 lab=ref_t}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l34 lab=ref_b}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l35 lab=vbuf}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l36 lab=vbuf}
T {5x nfet width for equal edges at 0.9 V} 60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MNREF2
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l37 lab=ref_t}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l38 lab=ref_b}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l40 lab=vss}
T {drives one reference select gate} 60 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1660 0 0 {name=Cw_bypass_b
m=1
value=10f}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l41 lab=bypass_b}
C {devices/lab_pin.sym} 0 1690 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 0 1820 0 0 {name=Cw_bypass_buf
m=1
value=8f}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l43 lab=bypass_buf}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 0 1980 0 0 {name=Cw_ref_b
m=1
value=4f}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l45 lab=ref_b}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 0 2140 0 0 {name=Cw_ref_t
m=1
value=2f}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l47 lab=ref_t}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l48 lab=vss}
T {input select, ring side} 880 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 60 0 0 {name=MPERING
L=0.35
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l49 lab=vp_ring}
C {devices/lab_pin.sym} 880 60 0 0 {name=l50 lab=bypass_buf}
C {devices/lab_pin.sym} 920 30 0 0 {name=l51 lab=vbuf}
C {devices/lab_pin.sym} 920 60 0 0 {name=l52 lab=vbuf}
T {shared by both sides, one side pulls up while the other pulls down} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 220 0 0 {name=MNERING
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 0 {name=l53 lab=vn_ring}
C {devices/lab_pin.sym} 880 220 0 0 {name=l54 lab=bypass_b}
C {devices/lab_pin.sym} 920 250 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 220 0 0 {name=l56 lab=vss}
T {4x the input nfet so the shared switch costs little} 960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 380 0 0 {name=MPRINGP
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 0 {name=l57 lab=s1p}
C {devices/lab_pin.sym} 880 380 0 0 {name=l58 lab=o3n}
C {devices/lab_pin.sym} 920 350 0 0 {name=l59 lab=vp_ring}
C {devices/lab_pin.sym} 920 380 0 0 {name=l60 lab=vbuf}
T {pfet_01v8_lvt needs L=0.35, 5x nfet width for equal edges at 0.9 V} 960 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 540 0 0 {name=MNRINGP
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 0 {name=l61 lab=s1p}
C {devices/lab_pin.sym} 880 540 0 0 {name=l62 lab=o3n}
C {devices/lab_pin.sym} 920 570 0 0 {name=l63 lab=vn_ring}
C {devices/lab_pin.sym} 920 540 0 0 {name=l64 lab=vss}
T {1 um keeps the ring load near 19 fF a side} 960 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=MPRINGN
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 0 {name=l65 lab=s1n}
C {devices/lab_pin.sym} 880 700 0 0 {name=l66 lab=o3p}
C {devices/lab_pin.sym} 920 670 0 0 {name=l67 lab=vp_ring}
C {devices/lab_pin.sym} 920 700 0 0 {name=l68 lab=vbuf}
T {matches the p side} 960 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 860 0 0 {name=MNRINGN
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 0 {name=l69 lab=s1n}
C {devices/lab_pin.sym} 880 860 0 0 {name=l70 lab=o3p}
C {devices/lab_pin.sym} 920 890 0 0 {name=l71 lab=vn_ring}
C {devices/lab_pin.sym} 920 860 0 0 {name=l72 lab=vss}
T {matches the p side} 960 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1020 0 0 {name=Cw_vp_ring
m=1
value=5f}
C {devices/lab_pin.sym} 900 990 0 0 {name=l73 lab=vp_ring}
C {devices/lab_pin.sym} 900 1050 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 900 1180 0 0 {name=Cw_vn_ring
m=1
value=5f}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l75 lab=vn_ring}
C {devices/lab_pin.sym} 900 1210 0 0 {name=l76 lab=vss}
T {input select, reference side} 880 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1400 0 0 {name=MPDREFP
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l77 lab=pd_refp}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l78 lab=ref_b}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l79 lab=vbuf}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l80 lab=vbuf}
T {same as the ring side input pfet} 960 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1560 0 0 {name=MPEREFP
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l81 lab=s1p}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l82 lab=bypass_b}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l83 lab=pd_refp}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l84 lab=vbuf}
T {enable next to the output, so the idle path adds equal junction load to s1p and s1n} 960 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1720 0 0 {name=MNEREFP
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l85 lab=s1p}
C {devices/lab_pin.sym} 880 1720 0 0 {name=l86 lab=bypass_buf}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l87 lab=nd_refp}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l88 lab=vss}
T {enable next to the output, so the idle path adds equal junction load to s1p and s1n} 960 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1880 0 0 {name=MNDREFP
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l89 lab=nd_refp}
C {devices/lab_pin.sym} 880 1880 0 0 {name=l90 lab=ref_b}
C {devices/lab_pin.sym} 920 1910 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 920 1880 0 0 {name=l92 lab=vss}
T {same as the ring side input nfet} 960 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2040 0 0 {name=MPDREFN
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l93 lab=pd_refn}
C {devices/lab_pin.sym} 880 2040 0 0 {name=l94 lab=ref_t}
C {devices/lab_pin.sym} 920 2010 0 0 {name=l95 lab=vbuf}
C {devices/lab_pin.sym} 920 2040 0 0 {name=l96 lab=vbuf}
T {same as the ring side input pfet} 960 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2200 0 0 {name=MPEREFN
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l97 lab=s1n}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l98 lab=bypass_b}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l99 lab=pd_refn}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l100 lab=vbuf}
T {enable next to the output, so the idle path adds equal junction load to s1p and s1n} 960 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2360 0 0 {name=MNEREFN
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 2330 0 0 {name=l101 lab=s1n}
C {devices/lab_pin.sym} 880 2360 0 0 {name=l102 lab=bypass_buf}
C {devices/lab_pin.sym} 920 2390 0 0 {name=l103 lab=nd_refn}
C {devices/lab_pin.sym} 920 2360 0 0 {name=l104 lab=vss}
T {enable next to the output, so the idle path adds equal junction load to s1p and s1n} 960 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2520 0 0 {name=MNDREFN
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 2490 0 0 {name=l105 lab=nd_refn}
C {devices/lab_pin.sym} 880 2520 0 0 {name=l106 lab=ref_t}
C {devices/lab_pin.sym} 920 2550 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 920 2520 0 0 {name=l108 lab=vss}
T {same as the ring side input nfet} 960 2510 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2680 0 0 {name=Cw_s1p
m=1
value=5f}
C {devices/lab_pin.sym} 900 2650 0 0 {name=l109 lab=s1p}
C {devices/lab_pin.sym} 900 2710 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 900 2840 0 0 {name=Cw_s1n
m=1
value=5f}
C {devices/lab_pin.sym} 900 2810 0 0 {name=l111 lab=s1n}
C {devices/lab_pin.sym} 900 2870 0 0 {name=l112 lab=vss}
T {stage 2} 1780 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 60 0 0 {name=MPS2P
L=0.35
W=15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l113 lab=s2p}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l114 lab=s1n}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l115 lab=vbuf}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l116 lab=vbuf}
T {5x nfet width for equal edges} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 220 0 0 {name=MNS2P
L=0.15
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l117 lab=s2p}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l118 lab=s1n}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l120 lab=vss}
T {fanout near 3.5 from the select stage} 1860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 380 0 0 {name=MPS2N
L=0.35
W=15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l121 lab=s2n}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l122 lab=s1p}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l123 lab=vbuf}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l124 lab=vbuf}
T {matches the p side} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 540 0 0 {name=MNS2N
L=0.15
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l125 lab=s2n}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l126 lab=s1p}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l128 lab=vss}
T {matches the p side} 1860 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 700 0 0 {name=Cw_s2p
m=1
value=5f}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l129 lab=s2p}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1800 860 0 0 {name=Cw_s2n
m=1
value=5f}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l131 lab=s2n}
C {devices/lab_pin.sym} 1800 890 0 0 {name=l132 lab=vss}
T {stage 3} 2680 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 60 0 0 {name=MPS3P
L=0.35
W=50
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 90 0 0 {name=l133 lab=s3p}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l134 lab=s2n}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l135 lab=vbuf}
C {devices/lab_pin.sym} 2720 60 0 0 {name=l136 lab=vbuf}
T {5x nfet width for equal edges} 2760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 220 0 0 {name=MNS3P
L=0.15
W=10
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 190 0 0 {name=l137 lab=s3p}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l138 lab=s2n}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l140 lab=vss}
T {fanout near 3 toward the driver} 2760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 380 0 0 {name=MPS3N
L=0.35
W=50
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 410 0 0 {name=l141 lab=s3n}
C {devices/lab_pin.sym} 2680 380 0 0 {name=l142 lab=s2p}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l143 lab=vbuf}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l144 lab=vbuf}
T {matches the p side} 2760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 540 0 0 {name=MNS3N
L=0.15
W=10
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 510 0 0 {name=l145 lab=s3n}
C {devices/lab_pin.sym} 2680 540 0 0 {name=l146 lab=s2p}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2720 540 0 0 {name=l148 lab=vss}
T {matches the p side} 2760 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 700 0 0 {name=Cw_s3p
m=1
value=5f}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l149 lab=s3p}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 2700 860 0 0 {name=Cw_s3n
m=1
value=5f}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l151 lab=s3n}
C {devices/lab_pin.sym} 2700 890 0 0 {name=l152 lab=vss}
T {drivers into the polyphase} 3580 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 60 0 0 {name=MPDRVP
L=0.35
W=156
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l153 lab=ckp}
C {devices/lab_pin.sym} 3580 60 0 0 {name=l154 lab=s3n}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l155 lab=vbuf}
C {devices/lab_pin.sym} 3620 60 0 0 {name=l156 lab=vbuf}
T {6x nfet width puts the ckp and ckn crossing near mid-rail at tt} 3660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 220 0 0 {name=MNDRVP
L=0.15
W=26
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 190 0 0 {name=l157 lab=ckp}
C {devices/lab_pin.sym} 3580 220 0 0 {name=l158 lab=s3n}
C {devices/lab_pin.sym} 3620 250 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3620 220 0 0 {name=l160 lab=vss}
T {about 200 ohm into the 0.75 pF MIM on each hp_poly input} 3660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 380 0 0 {name=MPDRVN
L=0.35
W=156
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 410 0 0 {name=l161 lab=ckn}
C {devices/lab_pin.sym} 3580 380 0 0 {name=l162 lab=s3p}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l163 lab=vbuf}
C {devices/lab_pin.sym} 3620 380 0 0 {name=l164 lab=vbuf}
T {matches the p side} 3660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 540 0 0 {name=MNDRVN
L=0.15
W=26
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l165 lab=ckn}
C {devices/lab_pin.sym} 3580 540 0 0 {name=l166 lab=s3p}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 3620 540 0 0 {name=l168 lab=vss}
T {matches the p side} 3660 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 700 0 0 {name=Cw_ckp
m=1
value=20f}
C {devices/lab_pin.sym} 3600 670 0 0 {name=l169 lab=ckp}
C {devices/lab_pin.sym} 3600 730 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 3600 860 0 0 {name=Cw_ckn
m=1
value=20f}
C {devices/lab_pin.sym} 3600 830 0 0 {name=l171 lab=ckn}
C {devices/lab_pin.sym} 3600 890 0 0 {name=l172 lab=vss}
T {divider tap, level shift to vdd} 4480 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 60 0 0 {name=MNLSP
L=0.15
W=6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l173 lab=lsn}
C {devices/lab_pin.sym} 4480 60 0 0 {name=l174 lab=s2p}
C {devices/lab_pin.sym} 4520 90 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4520 60 0 0 {name=l176 lab=vss}
T {a 0.9 V gate must overpower the cross-coupled pfet at ss} 4560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 220 0 0 {name=MNLSN
L=0.15
W=6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4520 190 0 0 {name=l177 lab=lsp}
C {devices/lab_pin.sym} 4480 220 0 0 {name=l178 lab=s2n}
C {devices/lab_pin.sym} 4520 250 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 4520 220 0 0 {name=l180 lab=vss}
T {matches the p side} 4560 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 380 0 0 {name=MPLSP
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 410 0 0 {name=l181 lab=lsp}
C {devices/lab_pin.sym} 4480 380 0 0 {name=l182 lab=lsn}
C {devices/lab_pin.sym} 4520 350 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 4520 380 0 0 {name=l184 lab=vdd}
T {well below the nfet drive, still fast enough for 1 GHz at ff} 4560 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 540 0 0 {name=MPLSN
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 570 0 0 {name=l185 lab=lsn}
C {devices/lab_pin.sym} 4480 540 0 0 {name=l186 lab=lsp}
C {devices/lab_pin.sym} 4520 510 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 4520 540 0 0 {name=l188 lab=vdd}
T {matches the p side} 4560 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 700 0 0 {name=Cw_lsp
m=1
value=5f}
C {devices/lab_pin.sym} 4500 670 0 0 {name=l189 lab=lsp}
C {devices/lab_pin.sym} 4500 730 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 4500 860 0 0 {name=Cw_lsn
m=1
value=5f}
C {devices/lab_pin.sym} 4500 830 0 0 {name=l191 lab=lsn}
C {devices/lab_pin.sym} 4500 890 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1020 0 0 {name=MPLS1
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 1050 0 0 {name=l193 lab=ckdiv_b}
C {devices/lab_pin.sym} 4480 1020 0 0 {name=l194 lab=lsp}
C {devices/lab_pin.sym} 4520 990 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 4520 1020 0 0 {name=l196 lab=vdd}
T {light load on lsp} 4560 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1180 0 0 {name=MNLS1
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 1150 0 0 {name=l197 lab=ckdiv_b}
C {devices/lab_pin.sym} 4480 1180 0 0 {name=l198 lab=lsp}
C {devices/lab_pin.sym} 4520 1210 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 4520 1180 0 0 {name=l200 lab=vss}
T {light load on lsp} 4560 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1340 0 0 {name=MPLSD
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 1370 0 0 {name=l201 lab=lsdummy}
C {devices/lab_pin.sym} 4480 1340 0 0 {name=l202 lab=lsn}
C {devices/lab_pin.sym} 4520 1310 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 4520 1340 0 0 {name=l204 lab=vdd}
T {dummy, keeps lsp and lsn loads equal} 4560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1500 0 0 {name=MNLSD
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 1470 0 0 {name=l205 lab=lsdummy}
C {devices/lab_pin.sym} 4480 1500 0 0 {name=l206 lab=lsn}
C {devices/lab_pin.sym} 4520 1530 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 4520 1500 0 0 {name=l208 lab=vss}
T {dummy, keeps lsp and lsn loads equal} 4560 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1660 0 0 {name=MPCKD
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 1690 0 0 {name=l209 lab=ckdiv}
C {devices/lab_pin.sym} 4480 1660 0 0 {name=l210 lab=ckdiv_b}
C {devices/lab_pin.sym} 4520 1630 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 4520 1660 0 0 {name=l212 lab=vdd}
T {2x nfet width at 1.8 V} 4560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1820 0 0 {name=MNCKD
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 1790 0 0 {name=l213 lab=ckdiv}
C {devices/lab_pin.sym} 4480 1820 0 0 {name=l214 lab=ckdiv_b}
C {devices/lab_pin.sym} 4520 1850 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 4520 1820 0 0 {name=l216 lab=vss}
T {drives both TSPC clock inputs in hp_div} 4560 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 1980 0 0 {name=Cw_ckdiv_b
m=1
value=2f}
C {devices/lab_pin.sym} 4500 1950 0 0 {name=l217 lab=ckdiv_b}
C {devices/lab_pin.sym} 4500 2010 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 4500 2140 0 0 {name=Cw_lsdummy
m=1
value=2f}
C {devices/lab_pin.sym} 4500 2110 0 0 {name=l219 lab=lsdummy}
C {devices/lab_pin.sym} 4500 2170 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 4500 2300 0 0 {name=Cw_ckdiv
m=1
value=20f}
C {devices/lab_pin.sym} 4500 2270 0 0 {name=l221 lab=ckdiv}
C {devices/lab_pin.sym} 4500 2330 0 0 {name=l222 lab=vss}
