v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=top}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vcmi}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=phi1}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=phi1e}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=phi2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn_phi1_a L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=phi1_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=0.5: phi1_n falls slowly at track start, so phi1_t and its loads overshoot vdd less} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mp_phi1_a L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 lab=phi1_n}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=phi1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {W=3: edges matched to nmos} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mn_phi1_b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=phi1_t}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=phi1_n}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {W=1: same delay on every phase} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mp_phi1_b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=phi1_t}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=phi1_n}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {W=2: same delay on every phase} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mn_phi1e_a L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=phi1e_n}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=phi1e}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {W=1: small pin load, delay matched} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mp_phi1e_a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l22 lab=phi1e_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=phi1e}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {W=2: edges matched to nmos} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mn_phi1e_b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=phi1e_t}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=phi1e_n}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
T {W=2: same delay on every phase} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=Mp_phi1e_b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 340 250 0 1 {name=l30 lab=phi1e_t}
C {devices/lab_pin.sym} 300 220 0 0 {name=l31 lab=phi1e_n}
C {devices/lab_pin.sym} 340 220 0 1 {name=l32 lab=vdd}
T {W=4: same delay on every phase} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=Mn_phi2_a L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l33 lab=phi2_n}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=phi2}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 660 220 0 1 {name=l36 lab=vss}
T {W=1: small pin load, delay matched} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=Mp_phi2_a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 980 250 0 1 {name=l38 lab=phi2_n}
C {devices/lab_pin.sym} 940 220 0 0 {name=l39 lab=phi2}
C {devices/lab_pin.sym} 980 220 0 1 {name=l40 lab=vdd}
T {W=2: edges matched to nmos} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=Mn_phi2_b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l41 lab=phi2_t}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=phi2_n}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l44 lab=vss}
T {W=1: same delay on every phase} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=Mp_phi2_b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l46 lab=phi2_t}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l47 lab=phi2_n}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 lab=vdd}
T {W=2: same delay on every phase} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mn_phi1_c L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=phi1_nd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=phi1_t}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
T {W=0.42: slow stage, small load on the true phase} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=Mp_phi1_c L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 340 470 0 1 {name=l54 lab=phi1_nd}
C {devices/lab_pin.sym} 300 440 0 0 {name=l55 lab=phi1_t}
C {devices/lab_pin.sym} 340 440 0 1 {name=l56 lab=vdd}
T {W=0.42: slow stage} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=Mn_phi1_d L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l57 lab=phi1_td}
C {devices/lab_pin.sym} 620 440 0 0 {name=l58 lab=phi1_nd}
C {devices/lab_pin.sym} 660 470 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 660 440 0 1 {name=l60 lab=vss}
T {W=0.42: slow stage} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=Mp_phi1_d L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 980 470 0 1 {name=l62 lab=phi1_td}
C {devices/lab_pin.sym} 940 440 0 0 {name=l63 lab=phi1_nd}
C {devices/lab_pin.sym} 980 440 0 1 {name=l64 lab=vdd}
T {W=0.42: slow stage, small overshoot into inverter e} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=Mn_phi1_e L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l65 lab=phi1_nl}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l66 lab=phi1_td}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l68 lab=vss}
T {W=1.5: nl falls 0.2 to 0.4 ns after the true phase rises} 1220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=Mp_phi1_e L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l70 lab=phi1_nl}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l71 lab=phi1_td}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l72 lab=vdd}
T {W=2: holds nl high against the Miller step of td} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mn_phi2_c L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=phi2_nd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=phi2_t}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
T {W=0.42: slow stage, small load on the true phase} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 660 0 0 {name=Mp_phi2_c L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 340 690 0 1 {name=l78 lab=phi2_nd}
C {devices/lab_pin.sym} 300 660 0 0 {name=l79 lab=phi2_t}
C {devices/lab_pin.sym} 340 660 0 1 {name=l80 lab=vdd}
T {W=0.6: phi2_nd rises as fast as before against Mcap_phi2_nd, so the flip switch opens as early} 260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=Mn_phi2_d L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l81 lab=phi2_td}
C {devices/lab_pin.sym} 620 660 0 0 {name=l82 lab=phi2_nd}
C {devices/lab_pin.sym} 660 690 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 660 660 0 1 {name=l84 lab=vss}
T {W=0.42: slow stage} 580 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=Mp_phi2_d L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 980 690 0 1 {name=l86 lab=phi2_td}
C {devices/lab_pin.sym} 940 660 0 0 {name=l87 lab=phi2_nd}
C {devices/lab_pin.sym} 980 660 0 1 {name=l88 lab=vdd}
T {W=0.42: slow stage, small overshoot into inverter e} 900 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=Mn_phi2_e L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l89 lab=phi2_nl}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l90 lab=phi2_td}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l92 lab=vss}
T {W=1.5: nl falls 0.2 to 0.4 ns after the true phase rises} 1220 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 660 0 0 {name=Mp_phi2_e L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l94 lab=phi2_nl}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l95 lab=phi2_td}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l96 lab=vdd}
T {W=2: holds nl high against the Miller step of td} 1540 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Msw_in L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l97 lab=bot}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 lab=in_gate}
C {devices/lab_pin.sym} 20 910 0 1 {name=l99 lab=in}
C {devices/lab_pin.sym} 20 880 0 1 {name=l100 lab=vss}
T {W=48 nf=8: Ron 22 to 24 ohm at tt, 33 at ss_hot} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 880 0 0 {name=Cb_in model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 1 {name=l101 lab=in_high}
C {devices/lab_pin.sym} 320 910 0 1 {name=l102 lab=in_low}
T {W=L=22: 1 pF, gate drive 0.87 vdd} 260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=Mchg_in L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 660 910 0 1 {name=l104 lab=in_high}
C {devices/lab_pin.sym} 620 880 0 0 {name=l105 lab=in_gate}
C {devices/lab_pin.sym} 660 880 0 1 {name=l106 lab=in_high}
T {W=6: recharges Cb in the off phase, well on in_high} 580 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=Mlow_in L=0.15 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 1 {name=l107 lab=in_low}
C {devices/lab_pin.sym} 940 880 0 0 {name=l108 lab=phi1_nl}
C {devices/lab_pin.sym} 980 910 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 980 880 0 1 {name=l110 lab=vss}
T {W=20: Cb bottom within 30 mV of vss while Cb charges the gate (48 mV at fs, 1.9 V, 85 C)} 900 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=Mdrop_in L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l111 lab=in_low}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l112 lab=phi1_n}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l114 lab=vss}
T {W=4: Cb bottom down from turn-off, so the gate falls with it} 1220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=Mtrk_in L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l115 lab=in_low}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l116 lab=in_gate}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l117 lab=in}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l118 lab=vss}
T {W=8: Cb bottom follows in} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mtop_in L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l119 lab=in_high}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l120 lab=in_gate}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l121 lab=in_ctl}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l122 lab=in_high}
T {W=8: Cb top onto gate, well on in_high} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=Mctl_in L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l123 lab=in_ctl}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l124 lab=in_gate}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l125 lab=in_low}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l126 lab=vss}
T {W=1: holds Mtop_in gate at Cb bottom} 260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=Mon_in L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l127 lab=in_ctl}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l128 lab=phi1_t}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l129 lab=in_low}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l130 lab=vss}
T {W=0.7: starts the boost, small to couple little of phi1_t into in_ctl} 580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=Moff_in L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l132 lab=in_ctl}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l133 lab=phi1_t}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l134 lab=vdd}
T {W=0.42: Mtop_in off while phi1 is low, minimum for the same reason} 900 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1100 0 0 {name=Mstk_in L=0.15 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l135 lab=in_gate}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l137 lab=in_stack}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l138 lab=vss}
T {W=12 nf=2, lvt: conducts with its source high enough to keep VDS within 1.98 V, shared drain keeps in_gate light} 1220 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=Mdis_in L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l139 lab=in_stack}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l140 lab=phi1_n}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l141 lab=in_foot}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l142 lab=vss}
T {W=2: cuts the discharge first at turn-on, small to couple little of phi1_n into in_gate} 1540 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Mwait_in L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l143 lab=in_foot}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l144 lab=phi1_nl}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l146 lab=vss}
T {W=4: discharges the gate once Cb bottom is down} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=Msw_flip L=0.15 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l147 lab=bot}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l148 lab=flip_gate}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l149 lab=out}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l150 lab=vss}
T {W=16 nf=2: Ron 71 ohm at tt, 96 at ss_hot} 260 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1320 0 0 {name=Cb_flip model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l151 lab=flip_high}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l152 lab=flip_low}
T {W=L=16: 0.5 pF, gate drive 0.89 vdd, settled 2 cycles after the ramp} 580 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1320 0 0 {name=Mchg_flip L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l154 lab=flip_high}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l155 lab=flip_gate}
C {devices/lab_pin.sym} 980 1320 0 1 {name=l156 lab=flip_high}
T {W=4: recharges Cb in the off phase, well on flip_high} 900 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1320 0 0 {name=Mlow_flip L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l157 lab=flip_low}
C {devices/lab_pin.sym} 1260 1320 0 0 {name=l158 lab=phi2_nl}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1300 1320 0 1 {name=l160 lab=vss}
T {W=12: Cb bottom within 25 mV of vss while Cb charges the gate (39 mV at fs, 1.9 V, 85 C), no wider so that phi2_nl still opens the flip switch early} 1220 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1320 0 0 {name=Mdrop_flip L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1290 0 1 {name=l161 lab=flip_low}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l162 lab=phi2_n}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1620 1320 0 1 {name=l164 lab=vss}
T {W=3: Cb bottom down from turn-off, so the gate falls with it before Mwait_flip opens; at W=2 Mstk_flip saw 1.967 V at ss_cold, VICM 1.05 V, extracted} 1540 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Mtrk_flip L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l165 lab=flip_low}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l166 lab=flip_gate}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l167 lab=out}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l168 lab=vss}
T {W=4: Cb bottom follows out} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1540 0 0 {name=Mtop_flip L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1510 0 1 {name=l169 lab=flip_high}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l170 lab=flip_gate}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l171 lab=flip_ctl}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l172 lab=flip_high}
T {W=4: Cb top onto gate, well on flip_high} 260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=Mctl_flip L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l173 lab=flip_ctl}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l174 lab=flip_gate}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l175 lab=flip_low}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l176 lab=vss}
T {W=1: holds Mtop_flip gate at Cb bottom} 580 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1540 0 0 {name=Mon_flip L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l177 lab=flip_ctl}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l178 lab=phi2_t}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l179 lab=flip_low}
C {devices/lab_pin.sym} 980 1540 0 1 {name=l180 lab=vss}
T {W=0.7: starts the boost, small to couple little of phi2_t into flip_ctl} 900 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1540 0 0 {name=Moff_flip L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1510 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l182 lab=flip_ctl}
C {devices/lab_pin.sym} 1260 1540 0 0 {name=l183 lab=phi2_t}
C {devices/lab_pin.sym} 1300 1540 0 1 {name=l184 lab=vdd}
T {W=0.42: Mtop_flip off while phi2 is low, minimum for the same reason} 1220 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1540 0 0 {name=Mstk_flip L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1510 0 1 {name=l185 lab=flip_gate}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l187 lab=flip_stack}
C {devices/lab_pin.sym} 1620 1540 0 1 {name=l188 lab=vss}
T {W=6 nf=2, lvt: conducts with its source high enough to keep VDS within 1.98 V, shared drain keeps flip_gate light} 1540 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=Mdis_flip L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l189 lab=flip_stack}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l190 lab=phi2_n}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l191 lab=flip_foot}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l192 lab=vss}
T {W=1: cuts the discharge first at turn-on, small to couple little of phi2_n into flip_gate} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1760 0 0 {name=Mwait_flip L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1730 0 1 {name=l193 lab=flip_foot}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l194 lab=phi2_nl}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 340 1760 0 1 {name=l196 lab=vss}
T {W=1: discharges the gate once Cb bottom is down, slowly enough that Mstk_flip keeps under 1.95 V} 260 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1760 0 0 {name=Mcm L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1730 0 1 {name=l197 lab=top}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l198 lab=phi1e_t}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l199 lab=vcmi}
C {devices/lab_pin.sym} 660 1760 0 1 {name=l200 lab=vss}
T {W=4: 0.7 ns with Cs, about 2 fC of charge} 580 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1760 0 0 {name=Cs model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1730 0 1 {name=l201 lab=top}
C {devices/lab_pin.sym} 960 1790 0 1 {name=l202 lab=bot}
T {W=L=50: 5 pF, keeps beta at the larger pair's gate capacitance; 7.2 pF gave 1.34 mV of offset but 73 dB of SFDR at ss_cold} 900 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1760 0 0 {name=Cdec model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=l203 lab=vcmi}
C {devices/lab_pin.sym} 1280 1790 0 1 {name=l204 lab=vss}
T {W=L=27: 1.5 pF holds vcmi against the top plate} 1220 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1760 0 0 {name=Cbot model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1730 0 1 {name=l255 lab=bot}
C {devices/lab_pin.sym} 1600 1790 0 1 {name=l256 lab=vss}
T {W=L=16: 0.5 pF, steadies bot while it floats between the input and flip switches, so the bootstraps' turn-off and x no longer drag the top plates} 1540 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2080 0 0 {name=Cw_bot m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l205 lab=bot}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 320 2080 0 0 {name=Cw_in_gate m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l207 lab=in_gate}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l208 lab=vss}
C {devices/capa.sym} 640 2080 0 0 {name=Cw_in_low m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 2050 0 1 {name=l209 lab=in_low}
C {devices/lab_pin.sym} 640 2110 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 960 2080 0 0 {name=Cw_in_high m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 2050 0 1 {name=l211 lab=in_high}
C {devices/lab_pin.sym} 960 2110 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 1280 2080 0 0 {name=Cw_in_ctl m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2050 0 1 {name=l213 lab=in_ctl}
C {devices/lab_pin.sym} 1280 2110 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 1600 2080 0 0 {name=Cw_in_stack m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2050 0 1 {name=l215 lab=in_stack}
C {devices/lab_pin.sym} 1600 2110 0 1 {name=l216 lab=vss}
C {devices/capa.sym} 0 2240 0 0 {name=Cw_in_foot m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l217 lab=in_foot}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l218 lab=vss}
C {devices/capa.sym} 320 2240 0 0 {name=Cw_flip_gate m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l219 lab=flip_gate}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l220 lab=vss}
C {devices/capa.sym} 640 2240 0 0 {name=Cw_flip_low m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 2210 0 1 {name=l221 lab=flip_low}
C {devices/lab_pin.sym} 640 2270 0 1 {name=l222 lab=vss}
C {devices/capa.sym} 960 2240 0 0 {name=Cw_flip_high m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 2210 0 1 {name=l223 lab=flip_high}
C {devices/lab_pin.sym} 960 2270 0 1 {name=l224 lab=vss}
C {devices/capa.sym} 1280 2240 0 0 {name=Cw_flip_ctl m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l225 lab=flip_ctl}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 1600 2240 0 0 {name=Cw_flip_stack m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2210 0 1 {name=l227 lab=flip_stack}
C {devices/lab_pin.sym} 1600 2270 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=Cw_flip_foot m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l229 lab=flip_foot}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l230 lab=vss}
C {devices/capa.sym} 320 2400 0 0 {name=Cw_phi1_n m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l231 lab=phi1_n}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l232 lab=vss}
C {devices/capa.sym} 640 2400 0 0 {name=Cw_phi1_t m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 2370 0 1 {name=l233 lab=phi1_t}
C {devices/lab_pin.sym} 640 2430 0 1 {name=l234 lab=vss}
C {devices/capa.sym} 960 2400 0 0 {name=Cw_phi1_nd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 2370 0 1 {name=l235 lab=phi1_nd}
C {devices/lab_pin.sym} 960 2430 0 1 {name=l236 lab=vss}
C {devices/capa.sym} 1280 2400 0 0 {name=Cw_phi1_td m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l237 lab=phi1_td}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l238 lab=vss}
C {devices/capa.sym} 1600 2400 0 0 {name=Cw_phi1_nl m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l239 lab=phi1_nl}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l240 lab=vss}
C {devices/capa.sym} 0 2560 0 0 {name=Cw_phi1e_n m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l241 lab=phi1e_n}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l242 lab=vss}
C {devices/capa.sym} 320 2560 0 0 {name=Cw_phi1e_t m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l243 lab=phi1e_t}
C {devices/lab_pin.sym} 320 2590 0 1 {name=l244 lab=vss}
C {devices/capa.sym} 640 2560 0 0 {name=Cw_phi2_n m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 2530 0 1 {name=l245 lab=phi2_n}
C {devices/lab_pin.sym} 640 2590 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 960 2560 0 0 {name=Cw_phi2_t m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 2530 0 1 {name=l247 lab=phi2_t}
C {devices/lab_pin.sym} 960 2590 0 1 {name=l248 lab=vss}
C {devices/capa.sym} 1280 2560 0 0 {name=Cw_phi2_nd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2530 0 1 {name=l249 lab=phi2_nd}
C {devices/lab_pin.sym} 1280 2590 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 1600 2560 0 0 {name=Cw_phi2_td m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2530 0 1 {name=l251 lab=phi2_td}
C {devices/lab_pin.sym} 1600 2590 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 0 2720 0 0 {name=Cw_phi2_nl m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2690 0 1 {name=l253 lab=phi2_nl}
C {devices/lab_pin.sym} 0 2750 0 1 {name=l254 lab=vss}
T {wire loads, estimated until the cell is drawn} 0 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 440 0 0 {name=Mcap_phi1_nd L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 410 0 1 {name=l300 lab=vss}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l301 lab=phi1_nd}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l303 lab=vss}
T {W=0.5 L=1 gate capacitor: holds phi1_nd within 30 mV over vdd at ff_cold when phi1_t rises} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 660 0 0 {name=Mcap_phi2_nd L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l304 lab=vss}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l305 lab=phi2_nd}
C {devices/lab_pin.sym} 1940 690 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1940 660 0 1 {name=l307 lab=vss}
T {W=0.5 L=0.5 gate capacitor: holds phi2_nd within 46 mV over vdd at ff_cold when phi2_t rises, small to keep the flip turn-off early} 1860 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1540 0 0 {name=Mcap_flip_ctl L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1510 0 1 {name=l308 lab=vss}
C {devices/lab_pin.sym} 1900 1540 0 0 {name=l309 lab=flip_ctl}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l310 lab=vss}
C {devices/lab_pin.sym} 1940 1540 0 1 {name=l311 lab=vss}
T {W=0.5 L=1 gate capacitor: holds flip_ctl within 27 mV over vdd at ff_cold when phi2_t rises} 1860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1100 0 0 {name=Mcap_in_ctl L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l312 lab=vss}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l313 lab=in_ctl}
C {devices/lab_pin.sym} 1940 1130 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1940 1100 0 1 {name=l315 lab=vss}
T {W=0.5 L=0.5 gate capacitor: holds in_ctl within 25 mV over vdd at ff_cold when phi1_t rises} 1860 1150 0 0 0.2 0.2 {}
