v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=cmfb}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vocm}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vbcm}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=phi1}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=phi2}
T {phase buffers} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn_phi1_a L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=phi1_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=1: small pin load} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mp_phi1_a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=phi1_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=phi1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {W=2: edges matched to the nmos} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mn_phi1_b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=phi1_t}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=phi1_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {W=2: drives the switch nmos gates} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mp_phi1_b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=phi1_t}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=phi1_n}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {W=4} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mn_phi2_a L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=phi2_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=phi2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {W=1: small pin load} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mp_phi2_a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=phi2_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=phi2}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {W=2} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mn_phi2_b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=phi2_t}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=phi2_n}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {W=2} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mp_phi2_b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l30 lab=phi2_t}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l31 lab=phi2_n}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
T {W=4} 2040 50 0 0 0.2 0.2 {}
T {output reset, on in phi1} -40 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=Mrst_n L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=phi1_t}
C {devices/lab_pin.sym} 20 280 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l36 lab=vss}
T {W=8: with Mrst_p under 1.2 kohm at ss_cold, 10 mV left 5 ns after a 0.45 V hold} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=Mrst_p L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 320 280 0 1 {name=l38 lab=outn}
C {devices/lab_pin.sym} 280 250 0 0 {name=l39 lab=phi1_n}
C {devices/lab_pin.sym} 320 250 0 1 {name=l40 lab=vdd}
T {W=16: carries 0.9 to 1.35 V} 240 300 0 0 0.2 0.2 {}
T {sense and refresh capacitors} 640 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=Csense_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 1 {name=l41 lab=cmfb}
C {devices/lab_pin.sym} 700 280 0 1 {name=l42 lab=outp}
T {200f: 0.73 of an output common-mode step reaches cmfb} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=Csense_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l43 lab=cmfb}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l44 lab=outn}
T {200f} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 250 0 0 {name=Crefresh_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l45 lab=refresh_p_bias}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l46 lab=refresh_p_out}
T {200f: equal to Csense, half the error each cycle} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 250 0 0 {name=Crefresh_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l47 lab=refresh_n_bias}
C {devices/lab_pin.sym} 1600 280 0 1 {name=l48 lab=refresh_n_out}
T {200f} 1540 300 0 0 0.2 0.2 {}
T {refresh switches, p side} -40 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=Mout_p_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=phi1_t}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=refresh_p_out}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vss}
T {W=1: 11 kohm at ss_cold, a few ns on 200f, little charge on cmfb} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=Mout_p_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 320 530 0 1 {name=l54 lab=refresh_p_out}
C {devices/lab_pin.sym} 280 500 0 0 {name=l55 lab=phi1_n}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vdd}
T {W=2} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=Mocm_p_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l57 lab=vocm}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=phi2_t}
C {devices/lab_pin.sym} 620 530 0 1 {name=l59 lab=refresh_p_out}
C {devices/lab_pin.sym} 620 500 0 1 {name=l60 lab=vss}
T {W=1} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=Mocm_p_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l61 lab=vocm}
C {devices/lab_pin.sym} 920 530 0 1 {name=l62 lab=refresh_p_out}
C {devices/lab_pin.sym} 880 500 0 0 {name=l63 lab=phi2_n}
C {devices/lab_pin.sym} 920 500 0 1 {name=l64 lab=vdd}
T {W=2} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=Mcm_p_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l65 lab=cmfb}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 lab=phi1_t}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l67 lab=refresh_p_bias}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 lab=vss}
T {W=1} 1140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=Mcm_p_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l69 lab=cmfb}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l70 lab=refresh_p_bias}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l71 lab=phi1_n}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 lab=vdd}
T {W=2} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=Mbcm_p_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l73 lab=vbcm}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l74 lab=phi2_t}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l75 lab=refresh_p_bias}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l76 lab=vss}
T {W=1} 1740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=Mbcm_p_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l77 lab=vbcm}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l78 lab=refresh_p_bias}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l79 lab=phi2_n}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l80 lab=vdd}
T {W=2} 2040 550 0 0 0.2 0.2 {}
T {refresh switches, n side} -40 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=Mout_n_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} -20 750 0 0 {name=l82 lab=phi1_t}
C {devices/lab_pin.sym} 20 780 0 1 {name=l83 lab=refresh_n_out}
C {devices/lab_pin.sym} 20 750 0 1 {name=l84 lab=vss}
T {W=1} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 750 0 0 {name=Mout_n_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l85 lab=outn}
C {devices/lab_pin.sym} 320 780 0 1 {name=l86 lab=refresh_n_out}
C {devices/lab_pin.sym} 280 750 0 0 {name=l87 lab=phi1_n}
C {devices/lab_pin.sym} 320 750 0 1 {name=l88 lab=vdd}
T {W=2} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=Mocm_n_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 1 {name=l89 lab=vocm}
C {devices/lab_pin.sym} 580 750 0 0 {name=l90 lab=phi2_t}
C {devices/lab_pin.sym} 620 780 0 1 {name=l91 lab=refresh_n_out}
C {devices/lab_pin.sym} 620 750 0 1 {name=l92 lab=vss}
T {W=1} 540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=Mocm_n_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 1 {name=l93 lab=vocm}
C {devices/lab_pin.sym} 920 780 0 1 {name=l94 lab=refresh_n_out}
C {devices/lab_pin.sym} 880 750 0 0 {name=l95 lab=phi2_n}
C {devices/lab_pin.sym} 920 750 0 1 {name=l96 lab=vdd}
T {W=2} 840 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=Mcm_n_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l97 lab=cmfb}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l98 lab=phi1_t}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l99 lab=refresh_n_bias}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l100 lab=vss}
T {W=1} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=Mcm_n_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l101 lab=cmfb}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l102 lab=refresh_n_bias}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l103 lab=phi1_n}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l104 lab=vdd}
T {W=2} 1440 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 750 0 0 {name=Mbcm_n_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l105 lab=vbcm}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l106 lab=phi2_t}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l107 lab=refresh_n_bias}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l108 lab=vss}
T {W=1} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 750 0 0 {name=Mbcm_n_p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l109 lab=vbcm}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l110 lab=refresh_n_bias}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l111 lab=phi2_n}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l112 lab=vdd}
T {W=2} 2040 800 0 0 0.2 0.2 {}
T {reference decoupling} -40 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cdecouple_ocm model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l113 lab=vocm}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l114 lab=vss}
T {1p: holds vocm behind its 100 ohm while the refresh capacitors switch} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=Cdecouple_bcm model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l115 lab=vbcm}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l116 lab=vss}
T {1p: vbcm comes from a 20 uA diode branch} 540 1050 0 0 0.2 0.2 {}
T {wire loads} 1140 880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 1000 0 0 {name=Cw_phi1_n m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l117 lab=phi1_n}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l118 lab=vss}
T {5f: phases run along all the switches} 1140 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 1000 0 0 {name=Cw_phi1_t m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1350 970 0 1 {name=l119 lab=phi1_t}
C {devices/lab_pin.sym} 1350 1030 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 1500 1000 0 0 {name=Cw_phi2_n m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l121 lab=phi2_n}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 1650 1000 0 0 {name=Cw_phi2_t m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1650 970 0 1 {name=l123 lab=phi2_t}
C {devices/lab_pin.sym} 1650 1030 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 1800 1000 0 0 {name=Cw_refresh_p_out m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 970 0 1 {name=l125 lab=refresh_p_out}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l126 lab=vss}
T {3f: switch to plate} 1740 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1950 1000 0 0 {name=Cw_refresh_p_bias m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1950 970 0 1 {name=l127 lab=refresh_p_bias}
C {devices/lab_pin.sym} 1950 1030 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 2100 1000 0 0 {name=Cw_refresh_n_out m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l129 lab=refresh_n_out}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l130 lab=vss}
C {devices/capa.sym} 2250 1000 0 0 {name=Cw_refresh_n_bias m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2250 970 0 1 {name=l131 lab=refresh_n_bias}
C {devices/lab_pin.sym} 2250 1030 0 1 {name=l132 lab=vss}
