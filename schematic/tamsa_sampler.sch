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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn_phi1_a L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=phi1_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=1.5: small pin load, delay matched} -60 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Msw_in L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=bot}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=in_gate}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=in}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
T {W=48 nf=8: Ron 22 to 24 ohm at tt, 33 at ss_hot} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 440 0 0 {name=Cb_in model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=l53 lab=in_high}
C {devices/lab_pin.sym} 320 470 0 1 {name=l54 lab=in_low}
T {W=L=22: 1 pF, gate drive 0.88 vdd} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=Mchg_in L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 660 470 0 1 {name=l56 lab=in_high}
C {devices/lab_pin.sym} 620 440 0 0 {name=l57 lab=in_gate}
C {devices/lab_pin.sym} 660 440 0 1 {name=l58 lab=in_high}
T {W=6: recharges Cb in the off phase, well on in_high} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=Mlow_in L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l59 lab=in_low}
C {devices/lab_pin.sym} 940 440 0 0 {name=l60 lab=phi1_n}
C {devices/lab_pin.sym} 980 470 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 980 440 0 1 {name=l62 lab=vss}
T {W=4: Cb bottom to vss when off} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=Mpre_in L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l63 lab=in_low}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l64 lab=phi1_t}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l65 lab=in}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l66 lab=vss}
T {W=1: keeps Cb bottom above vss at turn-on} 1220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=Mtrk_in L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l67 lab=in_low}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l68 lab=in_gate}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l69 lab=in}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l70 lab=vss}
T {W=8: Cb bottom follows in} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mtop_in L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l71 lab=in_high}
C {devices/lab_pin.sym} 20 690 0 1 {name=l72 lab=in_gate}
C {devices/lab_pin.sym} -20 660 0 0 {name=l73 lab=in_ctl}
C {devices/lab_pin.sym} 20 660 0 1 {name=l74 lab=in_high}
T {W=8: Cb top onto gate, well on in_high} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=Mctl_in L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l75 lab=in_ctl}
C {devices/lab_pin.sym} 300 660 0 0 {name=l76 lab=in_gate}
C {devices/lab_pin.sym} 340 690 0 1 {name=l77 lab=in_low}
C {devices/lab_pin.sym} 340 660 0 1 {name=l78 lab=vss}
T {W=1: holds Mtop_in gate at Cb bottom} 260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=Mon_in L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l79 lab=in_ctl}
C {devices/lab_pin.sym} 620 660 0 0 {name=l80 lab=phi1_t}
C {devices/lab_pin.sym} 660 690 0 1 {name=l81 lab=in_low}
C {devices/lab_pin.sym} 660 660 0 1 {name=l82 lab=vss}
T {W=1: starts the boost} 580 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=Moff_in L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 980 690 0 1 {name=l84 lab=in_ctl}
C {devices/lab_pin.sym} 940 660 0 0 {name=l85 lab=phi1_t}
C {devices/lab_pin.sym} 980 660 0 1 {name=l86 lab=vdd}
T {W=1: Mtop_in off while phi1 is low} 900 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=Mstk_in L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l87 lab=in_gate}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l89 lab=in_stack}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l90 lab=vss}
T {W=4: keeps the boosted gate off Mdis_in} 1220 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=Mdis_in L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l91 lab=in_stack}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l92 lab=phi1_n}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l94 lab=vss}
T {W=4: gate off within 0.3 ns} 1540 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Msw_flip L=0.15 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l95 lab=bot}
C {devices/lab_pin.sym} -20 880 0 0 {name=l96 lab=flip_gate}
C {devices/lab_pin.sym} 20 910 0 1 {name=l97 lab=out}
C {devices/lab_pin.sym} 20 880 0 1 {name=l98 lab=vss}
T {W=16 nf=2: Ron 73 ohm at tt, 100 at ss_hot} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 880 0 0 {name=Cb_flip model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 1 {name=l99 lab=flip_high}
C {devices/lab_pin.sym} 320 910 0 1 {name=l100 lab=flip_low}
T {W=L=14: 0.4 pF, gate drive 0.87 vdd} 260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=Mchg_flip L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 660 910 0 1 {name=l102 lab=flip_high}
C {devices/lab_pin.sym} 620 880 0 0 {name=l103 lab=flip_gate}
C {devices/lab_pin.sym} 660 880 0 1 {name=l104 lab=flip_high}
T {W=4: recharges Cb in the off phase, well on flip_high} 580 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=Mlow_flip L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 1 {name=l105 lab=flip_low}
C {devices/lab_pin.sym} 940 880 0 0 {name=l106 lab=phi2_n}
C {devices/lab_pin.sym} 980 910 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 980 880 0 1 {name=l108 lab=vss}
T {W=2: Cb bottom to vss when off} 900 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=Mpre_flip L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l109 lab=flip_low}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l110 lab=phi2_t}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l111 lab=out}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l112 lab=vss}
T {W=0.5: keeps Cb bottom above vss at turn-on} 1220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=Mtrk_flip L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l113 lab=flip_low}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l114 lab=flip_gate}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l115 lab=out}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l116 lab=vss}
T {W=4: Cb bottom follows out} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mtop_flip L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l117 lab=flip_high}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l118 lab=flip_gate}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l119 lab=flip_ctl}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l120 lab=flip_high}
T {W=4: Cb top onto gate, well on flip_high} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=Mctl_flip L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l121 lab=flip_ctl}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l122 lab=flip_gate}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l123 lab=flip_low}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l124 lab=vss}
T {W=1: holds Mtop_flip gate at Cb bottom} 260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=Mon_flip L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l125 lab=flip_ctl}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l126 lab=phi2_t}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l127 lab=flip_low}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l128 lab=vss}
T {W=1: starts the boost} 580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=Moff_flip L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l130 lab=flip_ctl}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l131 lab=phi2_t}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l132 lab=vdd}
T {W=1: Mtop_flip off while phi2 is low} 900 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=Mstk_flip L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l133 lab=flip_gate}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l135 lab=flip_stack}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l136 lab=vss}
T {W=2: keeps the boosted gate off Mdis_flip} 1220 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=Mdis_flip L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l137 lab=flip_stack}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l138 lab=phi2_n}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l140 lab=vss}
T {W=2: gate off within 0.3 ns} 1540 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Mcm L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l141 lab=top}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l142 lab=phi1e_t}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l143 lab=vcmi}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l144 lab=vss}
T {W=4: 0.7 ns with Cs, about 2 fC of charge} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1320 0 0 {name=Cs model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l145 lab=top}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l146 lab=bot}
T {W=L=35: 2.5 pF, kT/C and offset budget} 260 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1320 0 0 {name=Cdec model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l147 lab=vcmi}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l148 lab=vss}
T {W=L=27: 1.5 pF holds vcmi against the top plate} 580 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1640 0 0 {name=Cw_bot m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1610 0 1 {name=l149 lab=bot}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l150 lab=vss}
C {devices/capa.sym} 320 1640 0 0 {name=Cw_in_gate m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l151 lab=in_gate}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l152 lab=vss}
C {devices/capa.sym} 640 1640 0 0 {name=Cw_in_low m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 1610 0 1 {name=l153 lab=in_low}
C {devices/lab_pin.sym} 640 1670 0 1 {name=l154 lab=vss}
C {devices/capa.sym} 960 1640 0 0 {name=Cw_in_high m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 1610 0 1 {name=l155 lab=in_high}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 1280 1640 0 0 {name=Cw_in_ctl m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1610 0 1 {name=l157 lab=in_ctl}
C {devices/lab_pin.sym} 1280 1670 0 1 {name=l158 lab=vss}
C {devices/capa.sym} 1600 1640 0 0 {name=Cw_in_stack m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1610 0 1 {name=l159 lab=in_stack}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 0 1800 0 0 {name=Cw_flip_gate m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l161 lab=flip_gate}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 320 1800 0 0 {name=Cw_flip_low m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l163 lab=flip_low}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 640 1800 0 0 {name=Cw_flip_high m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 1770 0 1 {name=l165 lab=flip_high}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 960 1800 0 0 {name=Cw_flip_ctl m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 1770 0 1 {name=l167 lab=flip_ctl}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 1280 1800 0 0 {name=Cw_flip_stack m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l169 lab=flip_stack}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw_phi1_n m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l171 lab=phi1_n}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 0 1960 0 0 {name=Cw_phi1_t m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l173 lab=phi1_t}
C {devices/lab_pin.sym} 0 1990 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 320 1960 0 0 {name=Cw_phi1e_n m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l175 lab=phi1e_n}
C {devices/lab_pin.sym} 320 1990 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 640 1960 0 0 {name=Cw_phi1e_t m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 1930 0 1 {name=l177 lab=phi1e_t}
C {devices/lab_pin.sym} 640 1990 0 1 {name=l178 lab=vss}
C {devices/capa.sym} 960 1960 0 0 {name=Cw_phi2_n m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l179 lab=phi2_n}
C {devices/lab_pin.sym} 960 1990 0 1 {name=l180 lab=vss}
C {devices/capa.sym} 1280 1960 0 0 {name=Cw_phi2_t m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l181 lab=phi2_t}
C {devices/lab_pin.sym} 1280 1990 0 1 {name=l182 lab=vss}
T {wire loads, estimated until the cell is drawn} 0 1560 0 0 0.3 0.3 {}
T {generated by schematic/tamsa_sampler.tcl: edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
