v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {husreg_pass: pfet_01v8 pass array, n-well at VIN} -200 -300 0 0 0.4 0.4 {}
T {1.92 mm at L 0.18: dropout 136 mV at 20 mA, slow corner and -40 C; at L 0.15 the kit's pfet leaks 27 nA/um at fast_hot, at 0.18 about 0.1 nA/um} -200 -260 0 0 0.2 0.2 {}
T {eight equal instances with 48 fingers of 5 um keep the CI transients short} -200 -240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -180 -180 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=ls1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=lg1 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=ld1 lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=lb1 lab=VIN}
T {240 um, 48 x 5 um} -10 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MP2 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 1 {name=ls2 lab=VIN}
C {devices/lab_pin.sym} 120 0 0 0 {name=lg2 lab=GATE}
C {devices/lab_pin.sym} 160 30 0 1 {name=ld2 lab=VOUT}
C {devices/lab_pin.sym} 160 0 0 1 {name=lb2 lab=VIN}
T {240 um, 48 x 5 um} 130 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=MP3 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=ls3 lab=VIN}
C {devices/lab_pin.sym} 260 0 0 0 {name=lg3 lab=GATE}
C {devices/lab_pin.sym} 300 30 0 1 {name=ld3 lab=VOUT}
C {devices/lab_pin.sym} 300 0 0 1 {name=lb3 lab=VIN}
T {240 um, 48 x 5 um} 270 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP4 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=ls4 lab=VIN}
C {devices/lab_pin.sym} 400 0 0 0 {name=lg4 lab=GATE}
C {devices/lab_pin.sym} 440 30 0 1 {name=ld4 lab=VOUT}
C {devices/lab_pin.sym} 440 0 0 1 {name=lb4 lab=VIN}
T {240 um, 48 x 5 um} 410 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP5 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=ls5 lab=VIN}
C {devices/lab_pin.sym} 540 0 0 0 {name=lg5 lab=GATE}
C {devices/lab_pin.sym} 580 30 0 1 {name=ld5 lab=VOUT}
C {devices/lab_pin.sym} 580 0 0 1 {name=lb5 lab=VIN}
T {240 um, 48 x 5 um} 550 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP6 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=ls6 lab=VIN}
C {devices/lab_pin.sym} 680 0 0 0 {name=lg6 lab=GATE}
C {devices/lab_pin.sym} 720 30 0 1 {name=ld6 lab=VOUT}
C {devices/lab_pin.sym} 720 0 0 1 {name=lb6 lab=VIN}
T {240 um, 48 x 5 um} 690 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP7 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=ls7 lab=VIN}
C {devices/lab_pin.sym} 820 0 0 0 {name=lg7 lab=GATE}
C {devices/lab_pin.sym} 860 30 0 1 {name=ld7 lab=VOUT}
C {devices/lab_pin.sym} 860 0 0 1 {name=lb7 lab=VIN}
T {240 um, 48 x 5 um} 830 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MP8 W=240 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=ls8 lab=VIN}
C {devices/lab_pin.sym} 960 0 0 0 {name=lg8 lab=GATE}
C {devices/lab_pin.sym} 1000 30 0 1 {name=ld8 lab=VOUT}
C {devices/lab_pin.sym} 1000 0 0 1 {name=lb8 lab=VIN}
T {240 um, 48 x 5 um} 970 50 0 0 0.15 0.15 {}
