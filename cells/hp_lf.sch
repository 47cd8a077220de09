v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=49.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {R1 11.8k: model bench crossover 1.38 to 2.28 MHz at 11k, so 7 % more centres it in 1.4 to 2.6 MHz over the corners} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=23 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 sig_type=std_logic lab=vss}
T {C1 39.1p as 23 x 29x29 um, 7 % less with R1 7 % more keeps the zero near a sixth of the crossover for margin over the ring control pole} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=vss}
T {C2 1.12p ripple cap, scaled with C1, pole near 6x the crossover, margin 54 deg or more with the ring control pole} 840 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw_vz
m=1
value=5f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 sig_type=std_logic lab=vss}
