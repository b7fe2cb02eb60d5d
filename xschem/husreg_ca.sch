v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {husreg_ca: correction amplifier with window clamp} -260 -420 0 0 0.4 0.4 {}
T {folded cascode, 1/4 of the signal current reaches OUT; clamp window about -50 mV to +20 mV around INP, down to 1.2 V input} -260 -380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -240 -320 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -240 -300 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -280 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 -260 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -240 -240 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -240 -220 0 0 {name=p6 lab=PBIAS}
C {devices/ipin.sym} -240 -200 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} -240 -180 0 0 {name=p8 lab=NCAS}
C {devices/ipin.sym} -240 -160 0 0 {name=p9 lab=PCAS}
C {devices/ipin.sym} -240 -140 0 0 {name=p10 lab=RUN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {tail 2 uA, two units} 40 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP2 W=50 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=fa}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=tail}
T {pair W*L 200 um2 for offset} 240 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP3 W=50 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=fb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=tail}
T {pair W*L 200 um2 for offset} 440 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=fa}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
T {sink, large for matching} 240 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 W=12 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=fb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
T {sink, large for matching} 440 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l21 lab=da}
C {devices/lab_pin.sym} 180 400 0 0 {name=l22 lab=NCAS}
C {devices/lab_pin.sym} 220 430 0 1 {name=l23 lab=fa}
C {devices/lab_pin.sym} 220 400 0 1 {name=l24 lab=VSS}
T {folding cascode, low VGS} 240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l25 lab=db}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 lab=NCAS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l27 lab=fb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l28 lab=VSS}
T {folding cascode, low VGS} 440 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MP4 W=8 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l30 lab=da}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l31 lab=ya}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l32 lab=VIN}
T {divider input, 4 units} 240 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP5 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l33 lab=ya}
C {devices/lab_pin.sym} 180 800 0 0 {name=l34 lab=PCAS}
C {devices/lab_pin.sym} 220 830 0 1 {name=l35 lab=da}
C {devices/lab_pin.sym} 220 800 0 1 {name=l36 lab=VIN}
T {cascode, 4 units} 240 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MP6 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l37 lab=VIN}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l38 lab=da}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l39 lab=yo}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l40 lab=VIN}
T {divider output, one unit} 440 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l41 lab=yo}
C {devices/lab_pin.sym} 380 800 0 0 {name=l42 lab=PCAS}
C {devices/lab_pin.sym} 420 830 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 420 800 0 1 {name=l44 lab=VIN}
T {cascode, one unit} 440 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MP8 W=8 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l46 lab=db}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l47 lab=yb}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l48 lab=VIN}
T {divider input, 4 units} 640 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MP9 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l49 lab=yb}
C {devices/lab_pin.sym} 580 800 0 0 {name=l50 lab=PCAS}
C {devices/lab_pin.sym} 620 830 0 1 {name=l51 lab=db}
C {devices/lab_pin.sym} 620 800 0 1 {name=l52 lab=VIN}
T {cascode, 4 units} 640 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP10 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l54 lab=db}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l55 lab=yc}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l56 lab=VIN}
T {divider output, one unit} 840 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MP11 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l57 lab=yc}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 lab=PCAS}
C {devices/lab_pin.sym} 820 830 0 1 {name=l59 lab=e}
C {devices/lab_pin.sym} 820 800 0 1 {name=l60 lab=VIN}
T {cascode, one unit} 840 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l61 lab=e}
C {devices/lab_pin.sym} 780 400 0 0 {name=l62 lab=NCAS}
C {devices/lab_pin.sym} 820 430 0 1 {name=l63 lab=za}
C {devices/lab_pin.sym} 820 400 0 1 {name=l64 lab=VSS}
T {cascode, low VGS} 840 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN6 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l65 lab=za}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 lab=e}
C {devices/lab_pin.sym} 820 630 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l68 lab=VSS}
T {mirror input, long for matching} 840 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 980 400 0 0 {name=l70 lab=NCAS}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l71 lab=zb}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l72 lab=VSS}
T {cascode, low VGS} 1040 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN8 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l73 lab=zb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l74 lab=e}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l76 lab=VSS}
T {mirror output, long for matching} 1040 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN9 W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l77 lab=ct}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l78 lab=NBIAS}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l80 lab=VSS}
T {clamp tail 2 uA} 1640 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MN10 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l81 lab=hd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l82 lab=OUT}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l83 lab=ct}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l84 lab=VSS}
T {lvt nfet pair near VSS} 1640 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MN11 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l85 lab=ld}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l86 lab=INP}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l87 lab=ct}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l88 lab=VSS}
T {lvt nfet pair near VSS} 1840 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP12 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l89 lab=VIN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l90 lab=hd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l91 lab=hd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l92 lab=VIN}
T {pair current diode} 1640 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP13 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l93 lab=VIN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l94 lab=hd}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l95 lab=hy}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l96 lab=VIN}
T {pair current copy} 2040 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN12 W=2.45 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l97 lab=hy}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l98 lab=NBIAS}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l100 lab=VSS}
T {threshold sets +20 mV} 2040 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=MP14 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l101 lab=hy}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l102 lab=ct}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l103 lab=hw}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l104 lab=VIN}
T {excess common gate} 2240 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MN13 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l105 lab=hw}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l106 lab=hw}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l108 lab=VSS}
T {excess diode} 2240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MN14 W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l109 lab=OUT}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l110 lab=hw}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l112 lab=VSS}
T {excess times 4 from OUT} 2440 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP15 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l113 lab=VIN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l114 lab=ld}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l115 lab=ld}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l116 lab=VIN}
T {pair current diode} 1840 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MP16 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l117 lab=VIN}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l118 lab=ld}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l119 lab=ly}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l120 lab=VIN}
T {pair current copy} 2640 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MN15 W=2.8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l121 lab=ly}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l122 lab=NBIAS}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l124 lab=VSS}
T {threshold sets -50 mV} 2640 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 200 0 0 {name=MP17 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l125 lab=ly}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l126 lab=ct}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l127 lab=lw}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l128 lab=VIN}
T {excess common gate} 2840 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MN16 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l129 lab=lw}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l130 lab=lw}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l132 lab=VSS}
T {excess diode} 2840 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MN17 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l133 lab=lv}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l134 lab=lw}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l136 lab=VSS}
T {excess copy} 3040 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP18 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l137 lab=VIN}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l138 lab=lv}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l139 lab=lv}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l140 lab=VIN}
T {excess diode} 3040 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP19 W=4 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l141 lab=VIN}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l142 lab=lv}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l143 lab=OUT}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l144 lab=VIN}
T {excess times 4 into OUT} 3240 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 3 0 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 0 1330 1 0 {name=l146 lab=VSS}
T {kit maximum 30 x 30 um} 20 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1270 3 0 {name=l147 lab=OUT}
C {devices/lab_pin.sym} 200 1330 1 0 {name=l148 lab=VSS}
T {kit maximum 30 x 30 um} 220 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1270 3 0 {name=l149 lab=OUT}
C {devices/lab_pin.sym} 400 1330 1 0 {name=l150 lab=VSS}
T {kit maximum 30 x 30 um} 420 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 3 0 {name=l151 lab=OUT}
C {devices/lab_pin.sym} 600 1330 1 0 {name=l152 lab=VSS}
T {kit maximum 30 x 30 um} 620 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 3 0 {name=l153 lab=OUT}
C {devices/lab_pin.sym} 800 1330 1 0 {name=l154 lab=VSS}
T {kit maximum 30 x 30 um} 820 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 3 0 {name=l155 lab=OUT}
C {devices/lab_pin.sym} 1000 1330 1 0 {name=l156 lab=VSS}
T {kit maximum 30 x 30 um} 1020 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 3 0 {name=l157 lab=OUT}
C {devices/lab_pin.sym} 1200 1330 1 0 {name=l158 lab=VSS}
T {kit maximum 30 x 30 um} 1220 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1270 3 0 {name=l159 lab=OUT}
C {devices/lab_pin.sym} 1400 1330 1 0 {name=l160 lab=VSS}
T {kit maximum 30 x 30 um} 1420 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1450 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1420 3 0 {name=l161 lab=OUT}
C {devices/lab_pin.sym} 0 1480 1 0 {name=l162 lab=VSS}
T {kit maximum 30 x 30 um} 20 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1450 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1420 3 0 {name=l163 lab=OUT}
C {devices/lab_pin.sym} 200 1480 1 0 {name=l164 lab=VSS}
T {kit maximum 30 x 30 um} 220 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1450 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1420 3 0 {name=l165 lab=OUT}
C {devices/lab_pin.sym} 400 1480 1 0 {name=l166 lab=VSS}
T {kit maximum 30 x 30 um} 420 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1450 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1420 3 0 {name=l167 lab=OUT}
C {devices/lab_pin.sym} 600 1480 1 0 {name=l168 lab=VSS}
T {kit maximum 30 x 30 um} 620 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1450 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1420 3 0 {name=l169 lab=OUT}
C {devices/lab_pin.sym} 800 1480 1 0 {name=l170 lab=VSS}
T {kit maximum 30 x 30 um} 820 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1450 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1420 3 0 {name=l171 lab=OUT}
C {devices/lab_pin.sym} 1000 1480 1 0 {name=l172 lab=VSS}
T {kit maximum 30 x 30 um} 1020 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1450 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1420 3 0 {name=l173 lab=OUT}
C {devices/lab_pin.sym} 1200 1480 1 0 {name=l174 lab=VSS}
T {kit maximum 30 x 30 um} 1220 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1450 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1420 3 0 {name=l175 lab=OUT}
C {devices/lab_pin.sym} 1400 1480 1 0 {name=l176 lab=VSS}
T {kit maximum 30 x 30 um} 1420 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MPFZ W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l90a lab=tail}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l90b lab=RUN}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l90c lab=VSS}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l90d lab=VIN}
T {takes the tail while RUN is low} 0 -160 0 0 0.15 0.15 {}
