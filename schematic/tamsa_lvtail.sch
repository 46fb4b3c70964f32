v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-voltage tail source (You, Embabi, Duque-Carrillo, Sanchez-Sinencio, "An Improved Tail Current Source for Low Voltage Applications", Sec. II), turned over for a PMOS pair} -400 -720 0 0 0.3 0.3 {}
T {the amplifier holds y at x over many cycles, so M1 and M2 see the same VDS and M2 copies M1's fixed current twice (56 and 112 uA at tt); within a hold y trails x, 80 to 100 mV at the held sample} -400 -680 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=x}
C {devices/ipin.sym} -400 -470 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=vbnc}

T {mirror load} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M7 L=1 W=28.8 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=m}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {W=28.8 L=1 nf=16: sixteen 1.8 um fingers. At a quarter of
the old density VDSsat falls, so M8 keeps 0.09 V over its 50 mV
at fs_hot, VICM 1.05 V; y sits 5 mV under x there} -60 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M8 L=1 W=28.8 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=m}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=z}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
T {W=28.8 L=1 nf=16: matches M7} 240 -255 0 0 0.2 0.2 {}

T {reference and output} 600 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M1 L=0.6 W=128 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=z}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=y}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=vdd}
T {W=128 L=0.6 nf=16: sixteen fingers of the M2 unit,
56 uA at tt, 1:2 to M2. At 1:6 the path through M2 and x
gave 26 deg in hold, where the pair's gates float} 540 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M2 L=0.6 W=256 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l14 lab=z}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l15 lab=x}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l16 lab=vdd}
T {W=256 L=0.6 nf=32: 112 uA at tt, |VGS| 0.72 V at ss_cold
and 0.25 V at fs_hot (vdd - x = 0.4 V); at L=0.5 the drawn
M8 kept only 47 mV of VDS - VDSsat at fs_hot} 840 -255 0 0 0.2 0.2 {}

T {error amplifier} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M6 L=0.5 W=192 nf=64 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=s}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {W=192 L=0.5 nf=64: deep weak inversion at 1.4 uA. Each doubling
of W lowers VGS by about 28 mV hot and 18 mV cold, so s rises for
M9 at fs_hot by more than it costs tail_headroom at ss_cold} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M5 L=0.5 W=192 nf=64 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l21 lab=z}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 320 30 0 1 {name=l23 lab=s}
C {devices/lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
T {W=192 L=0.5 nf=64: matches M6} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=M9 L=1 W=2.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 1 {name=l25 lab=s}
C {devices/lab_pin.sym} 130 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 170 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 170 300 0 1 {name=l28 lab=vss}
T {W=2.4 L=1 nf=2: 2.8 uA at tt, the amplifier scaled to 0.3 at
equal densities. y then moves at 2 to 4 mV/ns, and the loop no
longer chases the 0.27 V step of x at hold start, which at 10 uA
cut M2 for 40 ns (12 mV of x at fs_hot); 5 uA half follows it} 90 345 0 0 0.2 0.2 {}

T {start-up} 0 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 600 0 0 {name=M10 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 570 0 1 {name=l54 lab=z}
C {devices/lab_pin.sym} 130 600 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 170 630 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 170 600 0 1 {name=l57 lab=vss}
T {W=0.42 L=8: under 0.1 uA from z. With x and y low
the pair is off and z would float to vdd with M1 and M2
off; this pull-down leaves no such state} 90 645 0 0 0.2 0.2 {}

T {compensation} 600 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rc W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l29 lab=z}
C {devices/lab_pin.sym} 600 30 0 1 {name=l30 lab=comp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=vss}
T {W=0.35 L=5: 5.9 kohm, puts the zero of Cc
in the left half plane near 40 MHz} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cc model=cap_mim_m3_1 W=18.7 L=18.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l32 lab=comp}
C {devices/lab_pin.sym} 900 30 0 1 {name=l33 lab=y}
T {18.7 x 18.7: 0.7 pF, splits the poles at y and z.
Crossover 3.8 to 9.3 MHz with the amplifier at 3 uA, 74.5 deg
or more drawn; with 10 uA, 0.5 pF left 41 deg in track at ff_cold} 840 45 0 0 0.2 0.2 {}

T {cascode sink on y, 56 uA at tt} 600 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M4 L=0.5 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l34 lab=y}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 lab=vbnc}
C {devices/lab_pin.sym} 620 330 0 1 {name=l36 lab=ycas}
C {devices/lab_pin.sym} 620 300 0 1 {name=l37 lab=vss}
T {W=12 L=0.5 nf=3: three cascode units,
its gm ro ro sets the tail's Rout} 540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M3 L=1 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l38 lab=ycas}
C {devices/lab_pin.sym} 880 300 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 920 330 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l41 lab=vss}
T {W=48 L=1 nf=12: three N units, 60 uA by the
units' ratio, 56 uA at tt} 840 345 0 0 0.2 0.2 {}

