v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=tail}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=cmfb}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=vbpc}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=vbnc}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=vbn}
T {input pair} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Min_p L=1.1 W=440 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=fold_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=tail}
T {W=440 L=1.1 nf=40: 484 um2, four times the first area, for the offset stretch row: 1.25 mV sigma extracted, 1.43 and 1.62 mV on the schematic with two mismatch draws, Cs at 5 pF, forty 11 um fingers} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Min_n L=1.1 W=440 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 lab=fold_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=tail}
T {same as Min_p, well on tail} 340 50 0 0 0.2 0.2 {}
T {folding sinks} -40 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Msink_p L=2 W=74 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 lab=fold_p}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {W=74 L=2 nf=10: three N units of current at twice their length, 68 of the 118 uA fold current (tt, hold); 148 um2 against offset} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=Msink_n L=2 W=74 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l13 lab=fold_n}
C {devices/lab_pin.sym} 380 250 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 420 280 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l16 lab=vss}
T {same as Msink_p} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=Mcm_p L=2 W=74 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l17 lab=fold_p}
C {devices/lab_pin.sym} 780 250 0 0 {name=l18 lab=cmfb}
C {devices/lab_pin.sym} 820 280 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 250 0 1 {name=l20 lab=vss}
T {W=74 L=2 nf=10 on cmfb: 60 uA at vbcm, 50 uA in hold at tt, a large share for a small common-mode offset; as Msink_p} 740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=Mcm_n L=2 W=74 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l21 lab=fold_n}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l22 lab=cmfb}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l24 lab=vss}
T {same as Mcm_p} 1140 300 0 0 0.2 0.2 {}
T {nmos cascodes} -40 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mcasn_p L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 20 530 0 1 {name=l27 lab=fold_p}
C {devices/lab_pin.sym} 20 500 0 1 {name=l28 lab=vss}
T {W=16 L=1 nf=2: dense, so that its VGS puts fold_p 0.1 V lower than the first cut at fs_hot and the pair stays saturated at VICM 1.05 V} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=Mcasn_n L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 420 530 0 1 {name=l31 lab=fold_n}
C {devices/lab_pin.sym} 420 500 0 1 {name=l32 lab=vss}
T {same as Mcasn_p} 340 550 0 0 0.2 0.2 {}
T {pmos cascodes and loads} -40 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=Mcasp_p L=1 W=160 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l33 lab=load_p}
C {devices/lab_pin.sym} 20 780 0 1 {name=l34 lab=outp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 20 750 0 1 {name=l36 lab=vdd}
T {W=160 L=1: wide enough to keep load_p below vdd - 0.3 V; with it the OTA gives 67.2 dB at fs_hot, not the 70 dB planned} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=Mcasp_n L=1 W=160 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 1 {name=l37 lab=load_n}
C {devices/lab_pin.sym} 420 780 0 1 {name=l38 lab=outn}
C {devices/lab_pin.sym} 380 750 0 0 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 420 750 0 1 {name=l40 lab=vdd}
T {same as Mcasp_p} 340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=Mload_p L=1 W=48 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 780 0 1 {name=l42 lab=load_p}
C {devices/lab_pin.sym} 780 750 0 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 820 750 0 1 {name=l44 lab=vdd}
T {three P units: 60 uA, the slew current} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=Mload_n L=1 W=48 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l46 lab=load_n}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l48 lab=vdd}
T {three P units} 1140 800 0 0 0.2 0.2 {}
