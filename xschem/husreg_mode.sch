v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {husreg_mode: EN input, power-down switches and wake-up hold} -400 -560 0 0 0.4 0.4 {}
T {EN low: pass gate at VIN, bias off, VOUT discharged, VREFV at VREF, RUN low, HOLD high} -400 -520 0 0 0.2 0.2 {}
T {EN high: the switches open at once; HOLD starts to fall 9 to 15 us later and tapers over about 10 us} -400 -500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -400 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=VOUT}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=GATE}
C {devices/iopin.sym} -400 -340 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=PBIAS}
C {devices/ipin.sym} -400 -300 0 0 {name=p8 lab=VREF}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=VREFV}
C {devices/iopin.sym} -400 -260 0 0 {name=p10 lab=RUN}
C {devices/opin.sym} -400 -240 0 0 {name=p11 lab=HOLD}
T {EN input with hysteresis} 0 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPE1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l1a lab=VIN}
C {devices/lab_pin.sym} -20 40 0 0 {name=l1b lab=EN}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1c lab=sp}
C {devices/lab_pin.sym} 20 40 0 1 {name=l1d lab=VIN}
T {small gates keep the EN edge's charge out of VIN} -40 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPE2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2a lab=sp}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2b lab=EN}
C {devices/lab_pin.sym} 20 190 0 1 {name=l2c lab=enb}
C {devices/lab_pin.sym} 20 160 0 1 {name=l2d lab=VIN}
T {input stack} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNE2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l3a lab=enb}
C {devices/lab_pin.sym} -20 280 0 0 {name=l3b lab=EN}
C {devices/lab_pin.sym} 20 310 0 1 {name=l3c lab=sn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l3d lab=VSS}
T {input stack} -40 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNE1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l4a lab=sn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l4b lab=EN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l4c lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4d lab=VSS}
T {input stack} -40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 40 0 0 {name=MPF W=0.42 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 10 0 1 {name=l5a lab=sp}
C {devices/lab_pin.sym} 220 40 0 0 {name=l5b lab=enb}
C {devices/lab_pin.sym} 260 70 0 1 {name=l5c lab=VSS}
C {devices/lab_pin.sym} 260 40 0 1 {name=l5d lab=VIN}
T {long, sets the falling threshold, 0.5 to 0.8 V} 200 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MNF W=0.42 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l6a lab=VIN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l6b lab=enb}
C {devices/lab_pin.sym} 260 430 0 1 {name=l6c lab=sn}
C {devices/lab_pin.sym} 260 400 0 1 {name=l6d lab=VSS}
T {long, sets the rising threshold, 0.8 to 1.0 V} 200 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 40 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 10 0 1 {name=l7a lab=VIN}
C {devices/lab_pin.sym} 460 40 0 0 {name=l7b lab=enb}
C {devices/lab_pin.sym} 500 70 0 1 {name=l7c lab=on}
C {devices/lab_pin.sym} 500 40 0 1 {name=l7d lab=VIN}
T {on: high while EN is high, drives the pfet switches} 440 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MNB1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 130 0 1 {name=l8a lab=on}
C {devices/lab_pin.sym} 460 160 0 0 {name=l8b lab=enb}
C {devices/lab_pin.sym} 500 190 0 1 {name=l8c lab=VSS}
C {devices/lab_pin.sym} 500 160 0 1 {name=l8d lab=VSS}
T {edges of about 1 ns into the switch gates} 440 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 40 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 10 0 1 {name=l9a lab=VIN}
C {devices/lab_pin.sym} 660 40 0 0 {name=l9b lab=on}
C {devices/lab_pin.sym} 700 70 0 1 {name=l9c lab=off}
C {devices/lab_pin.sym} 700 40 0 1 {name=l9d lab=VIN}
T {off: high while EN is low, drives the nfet switches} 640 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=MNB2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 130 0 1 {name=l10a lab=off}
C {devices/lab_pin.sym} 660 160 0 0 {name=l10b lab=on}
C {devices/lab_pin.sym} 700 190 0 1 {name=l10c lab=VSS}
C {devices/lab_pin.sym} 700 160 0 1 {name=l10d lab=VSS}
T {as MNB1} 640 200 0 0 0.15 0.15 {}
T {power-down switches} 1000 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=MPG W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l11a lab=VIN}
C {devices/lab_pin.sym} 980 40 0 0 {name=l11b lab=on}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l11c lab=GATE}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l11d lab=VIN}
T {pass gate to VIN} 960 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 40 0 0 {name=MPP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l12a lab=VIN}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l12b lab=on}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l12c lab=PBIAS}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l12d lab=VIN}
T {pfet mirrors off} 1160 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l13a lab=IBIAS}
C {devices/lab_pin.sym} 980 220 0 0 {name=l13b lab=off}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l13c lab=VSS}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l13d lab=VSS}
T {takes the reference current, nfet mirrors off} 960 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNO W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l14a lab=VOUT}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l14b lab=off}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l14c lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l14d lab=VSS}
T {discharge, VOUT under 5 mV against the pass leakage} 1160 260 0 0 0.15 0.15 {}
T {wake-up hold} 0 560 0 0 0.25 0.25 {}
T {dly rests at VIN while EN is low and rides up with VIN on any supply ramp, so every start begins from the same state} 0 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPR W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l15a lab=VIN}
C {devices/lab_pin.sym} -20 640 0 0 {name=l15b lab=on}
C {devices/lab_pin.sym} 20 670 0 1 {name=l15c lab=dly}
C {devices/lab_pin.sym} 20 640 0 1 {name=l15d lab=VIN}
T {holds dly at VIN while EN is low; small, it only charges CD} -40 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MND W=0.42 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l16a lab=dly}
C {devices/lab_pin.sym} -20 780 0 0 {name=l16b lab=IBIAS}
C {devices/lab_pin.sym} 20 810 0 1 {name=l16c lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l16d lab=VSS}
T {0.42/2.5: 0.16 to 0.30 uA copy of IBIAS into CD keeps VREFV's release within -3.2 to +5.0 us of the former delay} -40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 700 0 0 {name=CD model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 670 3 0 {name=l17a lab=dly}
C {devices/lab_pin.sym} 160 730 1 0 {name=l17b lab=VIN}
T {about 2 pF from dly to VIN, plate on VIN} 120 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=MPX W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 610 0 1 {name=l25a lab=VIN}
C {devices/lab_pin.sym} 300 640 0 0 {name=l25b lab=dly}
C {devices/lab_pin.sym} 340 670 0 1 {name=l25c lab=x}
C {devices/lab_pin.sym} 340 640 0 1 {name=l25d lab=VIN}
T {x high once dly falls; minimum, a few uA while dly crosses} 280 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=MNX W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 750 0 1 {name=l26a lab=x}
C {devices/lab_pin.sym} 300 780 0 0 {name=l26b lab=dly}
C {devices/lab_pin.sym} 340 810 0 1 {name=l26c lab=VSS}
C {devices/lab_pin.sym} 340 780 0 1 {name=l26d lab=VSS}
T {x low while dly is high; as MPX} 280 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=MPH W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l18a lab=VIN}
C {devices/lab_pin.sym} 500 640 0 0 {name=l18b lab=x}
C {devices/lab_pin.sym} 540 670 0 1 {name=l18c lab=HOLD}
C {devices/lab_pin.sym} 540 640 0 1 {name=l18d lab=VIN}
T {1/0.5: on a supply return HOLD follows VIN from about 0.9 V, while the output rises} 480 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MNH W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l19a lab=HOLD}
C {devices/lab_pin.sym} 500 780 0 0 {name=l19b lab=x}
C {devices/lab_pin.sym} 540 810 0 1 {name=l19c lab=hs}
C {devices/lab_pin.sym} 540 780 0 1 {name=l19d lab=VSS}
T {pulls HOLD down through MNS once x is high} 480 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 920 0 0 {name=MNS W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 890 0 1 {name=l20a lab=hs}
C {devices/lab_pin.sym} 500 920 0 0 {name=l20b lab=IBIAS}
C {devices/lab_pin.sym} 540 950 0 1 {name=l20c lab=VSS}
C {devices/lab_pin.sym} 540 920 0 1 {name=l20d lab=VSS}
T {starves the fall of HOLD to about 0.1 uA} 480 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 700 0 0 {name=CH model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 670 3 0 {name=l21a lab=HOLD}
C {devices/lab_pin.sym} 680 730 1 0 {name=l21b lab=VSS}
T {about 0.8 pF, HOLD falls over 15 to 25 us} 640 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MNV W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 1 {name=l22a lab=VREF}
C {devices/lab_pin.sym} 780 640 0 0 {name=l22b lab=HOLD}
C {devices/lab_pin.sym} 820 670 0 1 {name=l22c lab=VREFV}
C {devices/lab_pin.sym} 820 640 0 1 {name=l22d lab=VSS}
T {VREFV held at VREF, opens first} 760 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MNR W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l23a lab=RUN}
C {devices/lab_pin.sym} 980 640 0 0 {name=l23b lab=HOLD}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l23c lab=VSS}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l23d lab=VSS}
T {correction amplifier frozen, released last} 960 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MNK W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l24a lab=VOUT}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l24b lab=HOLD}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l24c lab=VSS}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l24d lab=VSS}
T {hold sink, 0.3 to 0.6 mA, takes the excess while the path is held} 1160 680 0 0 0.15 0.15 {}
T {Return of the supply: CZ lifts z with a rising VIN; while z is high, VREFV is emptied and the delay reset, until HOLD rises} -40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CZ model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 3 0 {name=l30a lab=z}
C {devices/lab_pin.sym} 0 1230 1 0 {name=l30b lab=VIN}
T {about 1.8 pF from z to VIN, some 15 times the gates on z, so z follows a rising VIN} -40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1140 0 0 {name=MNZQ1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1110 0 1 {name=l31a lab=z}
C {devices/lab_pin.sym} 140 1140 0 0 {name=l31b lab=x}
C {devices/lab_pin.sym} 180 1170 0 1 {name=l31c lab=zq}
C {devices/lab_pin.sym} 180 1140 0 1 {name=l31d lab=VSS}
T {with MNZQ2 holds z at VSS while x is high} 120 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1300 0 0 {name=MNZQ2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1270 0 1 {name=l37a lab=zq}
C {devices/lab_pin.sym} 140 1300 0 0 {name=l37b lab=x}
C {devices/lab_pin.sym} 180 1330 0 1 {name=l37c lab=VSS}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l37d lab=VSS}
T {two in series: x keeps 0.4 V to 0.7 V when VIN is off, which must not hold z down} 120 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1140 0 0 {name=MNZH W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1110 0 1 {name=l32a lab=z}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l32b lab=HOLD}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l32c lab=VSS}
C {devices/lab_pin.sym} 380 1140 0 1 {name=l32d lab=VSS}
T {ends z once HOLD has risen, holds z at VSS while EN is low} 320 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1140 0 0 {name=MNZ W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1110 0 1 {name=l33a lab=VREFV}
C {devices/lab_pin.sym} 540 1140 0 0 {name=l33b lab=z}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l33c lab=zb}
C {devices/lab_pin.sym} 580 1140 0 1 {name=l33d lab=VSS}
T {empties VREFV (29 pF) into zb within about 1 us at z of 0.4 V to 0.8 V; lvt for that low drive; its source zb sits at VIN otherwise, so it leaks nothing onto VREFV} 520 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1140 0 0 {name=MPZB W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1110 0 1 {name=l34a lab=VIN}
C {devices/lab_pin.sym} 740 1140 0 0 {name=l34b lab=z}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l34c lab=zb}
C {devices/lab_pin.sym} 780 1140 0 1 {name=l34d lab=VIN}
T {holds zb at VIN while z is low; weak, so zb falls early} 720 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1300 0 0 {name=MNZB W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l35a lab=zb}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l35b lab=z}
C {devices/lab_pin.sym} 780 1330 0 1 {name=l35c lab=VSS}
C {devices/lab_pin.sym} 780 1300 0 1 {name=l35d lab=VSS}
T {takes MNZ current to VSS while z is high; half of MNZ} 720 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1140 0 0 {name=MPRZ W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1110 0 1 {name=l36a lab=VIN}
C {devices/lab_pin.sym} 940 1140 0 0 {name=l36b lab=zb}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l36c lab=dly}
C {devices/lab_pin.sym} 980 1140 0 1 {name=l36d lab=VIN}
T {resets the delay: holds dly at VIN while zb is low, as MPR while EN is low} 920 1180 0 0 0.15 0.15 {}
