v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=fb}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=up}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=wide}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=XREF1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 40 0 0 0 {name=l10 sig_type=std_logic lab=ref_n}
T {same cells and loads on ref and fb} 40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 0 0 0 {name=XREF2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 440 0 0 0 {name=l12 sig_type=std_logic lab=ref_ck}
T {x2 for two clock pins} 440 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 0 0 0 {name=XFFREF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 -20 0 0 {name=l13 sig_type=std_logic lab=ref_ck}
C {devices/lab_pin.sym} 710 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 710 20 0 0 {name=l15 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 890 -20 0 0 {name=l16 sig_type=std_logic lab=up}
T {kit flip-flop, D held high by en} 840 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 0 0 0 {name=XREPREF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 -20 0 0 {name=l17 sig_type=std_logic lab=ref_ck}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1110 20 0 0 {name=l19 sig_type=std_logic lab=ref_rep_rst_n}
C {devices/lab_pin.sym} 1290 -20 0 0 {name=l20 sig_type=std_logic lab=ref_rep}
T {replica of the phase flip-flop and its reset} 1240 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1600 0 0 0 {name=XREPANDREF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l21 sig_type=std_logic lab=ref_rep}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l22 sig_type=std_logic lab=ref_rep}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l23 sig_type=std_logic lab=ref_rep_and_n}
T {copy of XAND} 1640 40 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2000 0 0 0 {name=XREPENREF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l24 sig_type=std_logic lab=ref_rep_and_n}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l26 sig_type=std_logic lab=ref_rep_rst_n}
T {copy of XRSTEN} 2040 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=XREPINVREF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 300 0 0 {name=l27 sig_type=std_logic lab=ref_rep}
C {devices/lab_pin.sym} 40 300 0 0 {name=l28 sig_type=std_logic lab=ref_rep_end}
T {pulse end to a rising clock} 40 340 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 300 0 0 {name=XDLYREF1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 300 0 0 {name=l29 sig_type=std_logic lab=ref_rep_end}
C {devices/lab_pin.sym} 440 300 0 0 {name=l30 sig_type=std_logic lab=ref_dly1}
T {0.37 ns at tt} 440 340 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 300 0 0 {name=XDLYREF2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 300 0 0 {name=l31 sig_type=std_logic lab=ref_dly1}
C {devices/lab_pin.sym} 840 300 0 0 {name=l32 sig_type=std_logic lab=ref_dly2}
T {0.37 ns at tt} 840 340 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1200 300 0 0 {name=XDLYREF3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l33 sig_type=std_logic lab=ref_dly2}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l34 sig_type=std_logic lab=ref_sample}
T {0.17 ns at tt, 1 ns with the inverter and the flag setup} 1240 340 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 300 0 0 {name=XFLAGREF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 280 0 0 {name=l35 sig_type=std_logic lab=ref_sample}
C {devices/lab_pin.sym} 1510 300 0 0 {name=l36 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1510 320 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1690 280 0 0 {name=l38 sig_type=std_logic lab=up_wide}
T {flag held to the next sample, cleared by en} 1640 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 300 0 0 {name=XFB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l39 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l40 sig_type=std_logic lab=fb_n}
T {same cells and loads on ref and fb} 2040 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 600 0 0 {name=XFB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 600 0 0 {name=l41 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 40 600 0 0 {name=l42 sig_type=std_logic lab=fb_ck}
T {x2 for two clock pins} 40 640 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 600 0 0 {name=XFFFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 580 0 0 {name=l43 sig_type=std_logic lab=fb_ck}
C {devices/lab_pin.sym} 310 600 0 0 {name=l44 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 310 620 0 0 {name=l45 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 490 580 0 0 {name=l46 sig_type=std_logic lab=dn}
T {kit flip-flop, D held high by en} 440 640 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 600 0 0 {name=XREPFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 580 0 0 {name=l47 sig_type=std_logic lab=fb_ck}
C {devices/lab_pin.sym} 710 600 0 0 {name=l48 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 710 620 0 0 {name=l49 sig_type=std_logic lab=fb_rep_rst_n}
C {devices/lab_pin.sym} 890 580 0 0 {name=l50 sig_type=std_logic lab=fb_rep}
T {replica of the phase flip-flop and its reset} 840 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 600 0 0 {name=XREPANDFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l51 sig_type=std_logic lab=fb_rep}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l52 sig_type=std_logic lab=fb_rep}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l53 sig_type=std_logic lab=fb_rep_and_n}
T {copy of XAND} 1240 640 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1600 600 0 0 {name=XREPENFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l54 sig_type=std_logic lab=fb_rep_and_n}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l55 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l56 sig_type=std_logic lab=fb_rep_rst_n}
T {copy of XRSTEN} 1640 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 600 0 0 {name=XREPINVFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 600 0 0 {name=l57 sig_type=std_logic lab=fb_rep}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l58 sig_type=std_logic lab=fb_rep_end}
T {pulse end to a rising clock} 2040 640 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 900 0 0 {name=XDLYFB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 900 0 0 {name=l59 sig_type=std_logic lab=fb_rep_end}
C {devices/lab_pin.sym} 40 900 0 0 {name=l60 sig_type=std_logic lab=fb_dly1}
T {0.37 ns at tt} 40 940 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 900 0 0 {name=XDLYFB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 900 0 0 {name=l61 sig_type=std_logic lab=fb_dly1}
C {devices/lab_pin.sym} 440 900 0 0 {name=l62 sig_type=std_logic lab=fb_dly2}
T {0.37 ns at tt} 440 940 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 800 900 0 0 {name=XDLYFB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 900 0 0 {name=l63 sig_type=std_logic lab=fb_dly2}
C {devices/lab_pin.sym} 840 900 0 0 {name=l64 sig_type=std_logic lab=fb_sample}
T {0.17 ns at tt, 1 ns with the inverter and the flag setup} 840 940 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 900 0 0 {name=XFLAGFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 880 0 0 {name=l65 sig_type=std_logic lab=fb_sample}
C {devices/lab_pin.sym} 1110 900 0 0 {name=l66 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1110 920 0 0 {name=l67 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1290 880 0 0 {name=l68 sig_type=std_logic lab=dn_wide}
T {flag held to the next sample, cleared by en} 1240 940 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1600 900 0 0 {name=XAND VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l69 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l70 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l71 sig_type=std_logic lab=and_n}
T {no added delay, the and2 and reset-to-Q suffice} 1640 940 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2000 900 0 0 {name=XRSTEN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 880 0 0 {name=l72 sig_type=std_logic lab=and_n}
C {devices/lab_pin.sym} 1940 920 0 0 {name=l73 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l74 sig_type=std_logic lab=rst_n}
T {reset path is nand2, and2 and reset-to-Q} 2040 940 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 1200 0 0 {name=XWIDE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l75 sig_type=std_logic lab=up_wide}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l76 sig_type=std_logic lab=dn_wide}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l77 sig_type=std_logic lab=wide}
C {devices/capa.sym} 400 1200 0 0 {name=Cw_ref_n
m=1
value=2f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l78 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=Cw_ref_ck
m=1
value=4f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l80 sig_type=std_logic lab=ref_ck}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw_fb_n
m=1
value=2f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l82 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=Cw_fb_ck
m=1
value=4f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l84 sig_type=std_logic lab=fb_ck}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=Cw_up
m=1
value=8f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l86 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1500 0 0 {name=Cw_dn
m=1
value=8f}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l88 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1500 0 0 {name=Cw_and_n
m=1
value=2f}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l90 sig_type=std_logic lab=and_n}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1500 0 0 {name=Cw_rst_n
m=1
value=4f}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l92 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1500 0 0 {name=Cw_ref_rep
m=1
value=6f}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l94 sig_type=std_logic lab=ref_rep}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1500 0 0 {name=Cw_fb_rep
m=1
value=6f}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l96 sig_type=std_logic lab=fb_rep}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1500 0 0 {name=Cw_ref_rep_and_n
m=1
value=2f}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l98 sig_type=std_logic lab=ref_rep_and_n}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1800 0 0 {name=Cw_fb_rep_and_n
m=1
value=2f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l100 sig_type=std_logic lab=fb_rep_and_n}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=Cw_ref_rep_rst_n
m=1
value=2f}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l102 sig_type=std_logic lab=ref_rep_rst_n}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=Cw_fb_rep_rst_n
m=1
value=2f}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l104 sig_type=std_logic lab=fb_rep_rst_n}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw_ref_rep_end
m=1
value=2f}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l106 sig_type=std_logic lab=ref_rep_end}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw_fb_rep_end
m=1
value=2f}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l108 sig_type=std_logic lab=fb_rep_end}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1800 0 0 {name=Cw_ref_dly1
m=1
value=2f}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l110 sig_type=std_logic lab=ref_dly1}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2100 0 0 {name=Cw_fb_dly1
m=1
value=2f}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l112 sig_type=std_logic lab=fb_dly1}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2100 0 0 {name=Cw_ref_dly2
m=1
value=2f}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l114 sig_type=std_logic lab=ref_dly2}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2100 0 0 {name=Cw_fb_dly2
m=1
value=2f}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l116 sig_type=std_logic lab=fb_dly2}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2100 0 0 {name=Cw_ref_sample
m=1
value=2f}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l118 sig_type=std_logic lab=ref_sample}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2100 0 0 {name=Cw_fb_sample
m=1
value=2f}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l120 sig_type=std_logic lab=fb_sample}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2100 0 0 {name=Cw_up_wide
m=1
value=2f}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l122 sig_type=std_logic lab=up_wide}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=Cw_dn_wide
m=1
value=2f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l124 sig_type=std_logic lab=dn_wide}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=Cw_en
m=1
value=14f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l126 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l127 sig_type=std_logic lab=vss}
