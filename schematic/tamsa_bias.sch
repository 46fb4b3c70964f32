v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -610 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -580 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -700 -550 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -700 -520 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} -700 -490 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} -700 -460 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -700 -430 0 0 {name=p8 lab=vbcm}

T {start-up} -400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -400 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -370 -400 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -330 -370 0 1 {name=l3 lab=vbnc}
C {devices/lab_pin.sym} -330 -400 0 1 {name=l4 lab=vss}
T {W=0.42 L=1: while vbnc is low the iref pin rises
and this charges vbnc; in operation its VGS is
-0.24 V or lower and it is off} -410 -355 0 0 0.2 0.2 {}

T {iref input} -400 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -350 100 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -350 70 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} -350 130 0 1 {name=l6 lab=vbn}
C {devices/lab_pin.sym} -370 100 0 0 {name=l7 lab=vss}
T {W=0.35 L=10: 11 kohm, keeps the iref pin and the
vbn line apart and filters the vbn line} -410 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l8 lab=iref}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 lab=vbnc}
C {devices/lab_pin.sym} 20 130 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l11 lab=vss}
T {W=4 L=0.5: N cascode, as in the loads} -60 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l12 lab=n1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l15 lab=vss}
T {W=16 L=1 nf=2: N unit at the loads' VDS, 20 uA at a quarter of the first cut's density, so that every vbn device has a low VDSsat} -60 345 0 0 0.2 0.2 {}

T {vbnc} 400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M3 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l18 lab=p2}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l19 lab=vdd}
T {W=16 L=1: P unit, 20 uA} 340 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l20 lab=p2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l22 lab=vbnc}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l23 lab=vdd}
T {W=16 L=0.5: P cascode} 340 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l24 lab=vbnc}
C {devices/lab_pin.sym} 380 100 0 0 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 420 130 0 1 {name=l26 lab=n2}
C {devices/lab_pin.sym} 420 100 0 1 {name=l27 lab=vss}
T {W=4 L=0.5: copy of the N cascode, so vbnc
tracks its VGS with body effect} 340 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 L=1 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 lab=n2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 lab=vss}
T {W=1.4 L=1: triode; a smaller drop than at W=1 lowers vbnc and the folding node
over the corners} 340 345 0 0 0.2 0.2 {}

T {vbp} 800 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M10 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l34 lab=p3}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l35 lab=vdd}
T {W=16 L=1: P unit at the loads' VDS} 740 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M9 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l36 lab=p3}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l39 lab=vdd}
T {W=16 L=0.5: P cascode} 740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 780 100 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 820 130 0 1 {name=l42 lab=n3}
C {devices/lab_pin.sym} 820 100 0 1 {name=l43 lab=vss}
T {W=4 L=0.5: N cascode} 740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l44 lab=n3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 820 330 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l47 lab=vss}
T {W=16 L=1 nf=2: N unit, 20 uA} 740 345 0 0 0.2 0.2 {}

T {vbpc} 1200 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M14 L=1 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l49 lab=vbpc}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l50 lab=p4}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l51 lab=vdd}
T {W=3.5 L=1: triode, drops 0.28 V at tt
(0.23 to 0.30 V over the corners)} 1140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M13 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l52 lab=p4}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l53 lab=vbpc}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l55 lab=vdd}
T {W=16 L=0.5: copy of the P cascode} 1140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M11 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l60 lab=vbpc}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l63 lab=vss}
T {W=16 L=1 nf=2: N unit, 20 uA, straight into the vbpc diode; an N cascode here had no room at ss_cold} 1140 345 0 0 0.2 0.2 {}

T {vbcm} 1600 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M15 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l66 lab=p5}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l67 lab=vdd}
T {W=16 L=1: P unit, 20 uA} 1540 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M16 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l68 lab=p5}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l69 lab=vbpc}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l70 lab=vbcm}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l71 lab=vdd}
T {W=16 L=0.5: P cascode} 1540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l72 lab=vbcm}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l73 lab=vbnc}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l74 lab=n5}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l75 lab=vss}
T {W=4 L=0.5: N cascode} 1540 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M18 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l76 lab=n5}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l77 lab=vbcm}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l79 lab=vss}
T {W=16 L=1 nf=2: N unit in its own diode branch, so
the CMFB reference matches vbn} 1540 345 0 0 0.2 0.2 {}

T {estimated wiring, 2 fF each (short local runs)} -400 520 0 0 0.25 0.25 {}
C {devices/capa.sym} -350 650 0 0 {name=Cw_n1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -350 620 0 1 {name=l80 lab=n1}
C {devices/lab_pin.sym} -350 680 0 1 {name=l81 lab=vss}
C {devices/capa.sym} -200 650 0 0 {name=Cw_p2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 620 0 1 {name=l82 lab=p2}
C {devices/lab_pin.sym} -200 680 0 1 {name=l83 lab=vss}
C {devices/capa.sym} -50 650 0 0 {name=Cw_n2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -50 620 0 1 {name=l84 lab=n2}
C {devices/lab_pin.sym} -50 680 0 1 {name=l85 lab=vss}
C {devices/capa.sym} 100 650 0 0 {name=Cw_n3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 620 0 1 {name=l86 lab=n3}
C {devices/lab_pin.sym} 100 680 0 1 {name=l87 lab=vss}
C {devices/capa.sym} 250 650 0 0 {name=Cw_p3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 620 0 1 {name=l88 lab=p3}
C {devices/lab_pin.sym} 250 680 0 1 {name=l89 lab=vss}
C {devices/capa.sym} 550 650 0 0 {name=Cw_p4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 550 620 0 1 {name=l92 lab=p4}
C {devices/lab_pin.sym} 550 680 0 1 {name=l93 lab=vss}
C {devices/capa.sym} 700 650 0 0 {name=Cw_p5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 620 0 1 {name=l94 lab=p5}
C {devices/lab_pin.sym} 700 680 0 1 {name=l95 lab=vss}
C {devices/capa.sym} 850 650 0 0 {name=Cw_n5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 850 620 0 1 {name=l96 lab=n5}
C {devices/lab_pin.sym} 850 680 0 1 {name=l97 lab=vss}
