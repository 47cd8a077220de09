v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 -340 0 0 {name=p_vref_reg lab=vref_reg}
C {devices/opin.sym} -400 -320 0 0 {name=p_vout lab=vout}
C {devices/opin.sym} -400 -300 0 0 {name=p_vout_ok lab=vout_ok}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSW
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vref_reg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {opens in power-down, so MPD draws nothing from the shared vref_reg} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=RF
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 18 kOhm, short enough that CF settles within the start-up window} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l8 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 30 0 0 {name=l9 sig_type=std_logic lab=vss}
T {about 60 pF, 60 times the follower Cgd, corner near 140 kHz} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MPD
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
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l10 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l11 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MF
W=20
L=1
mult=125
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l15 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l16 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l17 sig_type=std_logic lab=vout}
T {2500 um, 1 uA/um at 2.5 mA keeps vgs low so MP3 in hp_bias stays saturated, L=1 halves gds for rejection, isolated p-well, body to source} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CO model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l18 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 100 pF, carries the load switching charge} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RB
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l20 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=vss}
T {about 19 kOhm bleed, keeps the follower biased with no load} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MT1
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
C {devices/lab_pin.sym} 380 190 0 1 {name=l23 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 340 220 0 0 {name=l24 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 380 250 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 220 0 1 {name=l26 sig_type=std_logic lab=vss}
T {threshold near 0.74 V at tt against MT2} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MT2
W=0.42
L=4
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
C {devices/lab_pin.sym} 740 190 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 220 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 250 0 1 {name=l29 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 740 220 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {weak load, 3 uA} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MI1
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
C {devices/lab_pin.sym} 1100 190 0 1 {name=l31 sig_type=std_logic lab=vout_ok}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l32 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=MI2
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
C {devices/lab_pin.sym} 1460 190 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l36 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l37 sig_type=std_logic lab=vout_ok}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1800 220 0 0 {name=Cw_vrf
m=1
value=5f}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l39 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 440 0 0 {name=Cw_vg
m=1
value=5f}
C {devices/lab_pin.sym} 0 410 0 0 {name=l41 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 0 470 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 440 0 0 {name=Cw_vout
m=1
value=5f}
C {devices/lab_pin.sym} 360 410 0 0 {name=l43 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 360 470 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 440 0 0 {name=Cw_okb
m=1
value=2f}
C {devices/lab_pin.sym} 720 410 0 0 {name=l45 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 720 470 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 440 0 0 {name=Cw_vout_ok
m=1
value=2f}
C {devices/lab_pin.sym} 1080 410 0 0 {name=l47 sig_type=std_logic lab=vout_ok}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l48 sig_type=std_logic lab=vss}
