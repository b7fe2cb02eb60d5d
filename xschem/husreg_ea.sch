v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {husreg_ea: fast error amplifier, Miller capacitor across the pass device} -400 -560 0 0 0.4 0.4 {}
T {Gm is the input pair at 3 uA, about 44 uS; with Cm = 8 pF and beta 0.5 the main loop crosses near 0.35 MHz at no load} -400 -520 0 0 0.2 0.2 {}
T {OUT (the pass gate) is the only high-impedance node; the transient path acts on the edges of VOUT and VIN only, class B, with a dead zone} -400 -500 0 0 0.2 0.2 {}
T {in dropout the pass gate falls below about 0.1 V and MFK pulls VREFV to the bottom of the CA window, so recovery aims low} -400 -460 0 0 0.2 0.2 {}
T {a replica of the pass device adds about 1/133 of the load current to the tail, so the crossover rises to about 1 MHz at 20 mA} -400 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -400 -260 0 0 {name=p7 lab=VOUT}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=PBIAS}
C {devices/opin.sym} -400 -220 0 0 {name=p9 lab=RUN}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=NBIAS}
C {devices/ipin.sym} -400 -180 0 0 {name=p11 lab=SENSE}
C {devices/ipin.sym} -400 -160 0 0 {name=pHOLD lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT W=24 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9a lab=VIN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9b lab=PBIAS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9c lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l9d lab=VIN}
T {six units, 6 uA tail} -40 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -160 0 0 {name=MPA W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -100 -190 0 1 {name=l10a lab=tail}
C {devices/lab_pin.sym} -140 -160 0 0 {name=l10b lab=INN}
C {devices/lab_pin.sym} -100 -130 0 1 {name=l10c lab=na}
C {devices/lab_pin.sym} -100 -160 0 1 {name=l10d lab=tail}
T {lvt pair, W*L 20 um2 for offset} -160 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -160 0 0 {name=MPB W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -190 0 1 {name=l11a lab=tail}
C {devices/lab_pin.sym} 100 -160 0 0 {name=l11b lab=INP}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l11c lab=nb}
C {devices/lab_pin.sym} 140 -160 0 1 {name=l11d lab=tail}
T {lvt pair, well at the tail for headroom} 80 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 60 0 0 {name=MNA W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 30 0 1 {name=l12a lab=na}
C {devices/lab_pin.sym} -140 60 0 0 {name=l12b lab=na}
C {devices/lab_pin.sym} -100 90 0 1 {name=l12c lab=VSS}
C {devices/lab_pin.sym} -100 60 0 1 {name=l12d lab=VSS}
T {diode load, 16 um2 for matching} -160 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MNB W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 30 0 1 {name=l13a lab=nb}
C {devices/lab_pin.sym} 100 60 0 0 {name=l13b lab=nb}
C {devices/lab_pin.sym} 140 90 0 1 {name=l13c lab=VSS}
C {devices/lab_pin.sym} 140 60 0 1 {name=l13d lab=VSS}
T {diode load, matched to MNA} 80 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=MNA2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l14a lab=pd}
C {devices/lab_pin.sym} -320 60 0 0 {name=l14b lab=na}
C {devices/lab_pin.sym} -280 90 0 1 {name=l14c lab=VSS}
C {devices/lab_pin.sym} -280 60 0 1 {name=l14d lab=VSS}
T {1:1 copy to the pfet diode} -340 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -160 0 0 {name=MPD W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l15a lab=VIN}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l15b lab=pd}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l15c lab=pd}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l15d lab=VIN}
T {pfet diode, follows VIN} -340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -160 0 0 {name=MPUP W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l16a lab=VIN}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l16b lab=pd}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l16c lab=OUT}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l16d lab=VIN}
T {1:1 pull-up from VIN} 320 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=MNDN W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l17a lab=OUT}
C {devices/lab_pin.sym} 340 60 0 0 {name=l17b lab=nb}
C {devices/lab_pin.sym} 380 90 0 1 {name=l17c lab=VSS}
C {devices/lab_pin.sym} 380 60 0 1 {name=l17d lab=VSS}
T {1:1 pull-down} 320 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MFT W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l18a lab=VIN}
C {devices/lab_pin.sym} 880 300 0 0 {name=l18b lab=PBIAS}
C {devices/lab_pin.sym} 920 330 0 1 {name=l18c lab=fs}
C {devices/lab_pin.sym} 920 300 0 1 {name=l18d lab=VIN}
T {one unit, 1 uA tail} 860 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MFA W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l19a lab=fs}
C {devices/lab_pin.sym} 760 440 0 0 {name=l19b lab=OUT}
C {devices/lab_pin.sym} 800 470 0 1 {name=l19c lab=fd}
C {devices/lab_pin.sym} 800 440 0 1 {name=l19d lab=VIN}
T {4x MFB: trips with OUT near 50 mV} 740 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=MFB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l20a lab=fs}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l20b lab=VSS}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l20c lab=VSS}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l20d lab=VIN}
T {reference side, gate at VSS} 980 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=MFD W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l21a lab=fd}
C {devices/lab_pin.sym} 760 640 0 0 {name=l21b lab=fd}
C {devices/lab_pin.sym} 800 670 0 1 {name=l21c lab=VSS}
C {devices/lab_pin.sym} 800 640 0 1 {name=l21d lab=VSS}
T {diode for the MFA current} 740 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=MFK W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 610 0 1 {name=l22a lab=INN}
C {devices/lab_pin.sym} 940 640 0 0 {name=l22b lab=fd}
C {devices/lab_pin.sym} 980 670 0 1 {name=l22c lab=VSS}
C {devices/lab_pin.sym} 980 640 0 1 {name=l22d lab=VSS}
T {1:1 sink from INN, at most 1 uA} 920 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 640 0 0 {name=MFL W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 610 0 1 {name=l23a lab=fd}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l23b lab=VSS}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l23c lab=VSS}
C {devices/lab_pin.sym} 1160 640 0 1 {name=l23d lab=VSS}
T {leaker for MFA junction leakage} 1100 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MPS W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l24a lab=VIN}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l24b lab=OUT}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l24c lab=rep}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l24d lab=VIN}
T {pass replica, 1/133 of its width} 160 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPL W=120 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l25a lab=rep}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l25b lab=PBIAS}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l25c lab=tail}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l25d lab=VIN}
T {caps the extra tail near 60 uA} 160 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -60 0 0 {name=CM1 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -90 3 0 {name=l26a lab=OUT}
C {devices/lab_pin.sym} 560 -30 1 0 {name=l26b lab=VOUT}
T {Cm, 8 x 1 pF, kit maximum 30 um a side} 520 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -60 0 0 {name=CM2 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 3 0 {name=l27a lab=OUT}
C {devices/lab_pin.sym} 660 -30 1 0 {name=l27b lab=VOUT}
T {Cm} 620 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -60 0 0 {name=CM3 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -90 3 0 {name=l28a lab=OUT}
C {devices/lab_pin.sym} 760 -30 1 0 {name=l28b lab=VOUT}
T {Cm} 720 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -60 0 0 {name=CM4 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -90 3 0 {name=l29a lab=OUT}
C {devices/lab_pin.sym} 860 -30 1 0 {name=l29b lab=VOUT}
T {Cm} 820 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -60 0 0 {name=CM5 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -90 3 0 {name=l30a lab=OUT}
C {devices/lab_pin.sym} 960 -30 1 0 {name=l30b lab=VOUT}
T {Cm} 920 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -60 0 0 {name=CM6 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -90 3 0 {name=l31a lab=OUT}
C {devices/lab_pin.sym} 1060 -30 1 0 {name=l31b lab=VOUT}
T {Cm} 1020 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -60 0 0 {name=CM7 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -90 3 0 {name=l32a lab=OUT}
C {devices/lab_pin.sym} 1160 -30 1 0 {name=l32b lab=VOUT}
T {Cm} 1120 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -60 0 0 {name=CM8 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 3 0 {name=l33a lab=OUT}
C {devices/lab_pin.sym} 1260 -30 1 0 {name=l33b lab=VOUT}
T {Cm} 1220 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 760 0 0 {name=MPRN W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 730 0 1 {name=l48a lab=VIN}
C {devices/lab_pin.sym} 220 760 0 0 {name=l48b lab=PBIAS}
C {devices/lab_pin.sym} 260 790 0 1 {name=l48c lab=RUN}
C {devices/lab_pin.sym} 260 760 0 1 {name=l48d lab=VIN}
T {half a unit, 0.5 uA} 200 800 0 0 0.15 0.15 {}
T {transient path: falling edges on SENSE or VIN pull the gate down, rising edges on SENSE sink VOUT; off in regulation} 1460 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MVNS W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=lp1a lab=VIN}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=lp1b lab=PBIAS}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=lp1c lab=vbn}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=lp1d lab=VIN}
T {half unit, bias of the common gate} 1460 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1540 0 0 {name=MVN W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1510 0 1 {name=lp2a lab=vbn}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=lp2b lab=vbn}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=lp2c lab=VSS}
C {devices/lab_pin.sym} 1520 1540 0 1 {name=lp2d lab=VSS}
T {long diode, keeps sf near 0.15 V} 1460 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=CCF1 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 3 0 {name=lp3a lab=SENSE}
C {devices/lab_pin.sym} 1500 1130 1 0 {name=lp3b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1100 0 0 {name=CCF2 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1070 3 0 {name=lp4a lab=SENSE}
C {devices/lab_pin.sym} 1560 1130 1 0 {name=lp4b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 1100 0 0 {name=CCF3 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 3 0 {name=lp5a lab=SENSE}
C {devices/lab_pin.sym} 1620 1130 1 0 {name=lp5b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1100 0 0 {name=CCF4 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1070 3 0 {name=lp6a lab=SENSE}
C {devices/lab_pin.sym} 1680 1130 1 0 {name=lp6b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1100 0 0 {name=CCF5 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1070 3 0 {name=lp7a lab=SENSE}
C {devices/lab_pin.sym} 1740 1130 1 0 {name=lp7b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=CCF6 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 3 0 {name=lp8a lab=SENSE}
C {devices/lab_pin.sym} 1800 1130 1 0 {name=lp8b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1100 0 0 {name=CCF7 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1070 3 0 {name=lp9a lab=SENSE}
C {devices/lab_pin.sym} 1860 1130 1 0 {name=lp9b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1100 0 0 {name=CCF8 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1070 3 0 {name=lp10a lab=SENSE}
C {devices/lab_pin.sym} 1920 1130 1 0 {name=lp10b lab=sf}
T {8 pF, senses SENSE falling} 1460 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1100 0 0 {name=CCV1 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1070 3 0 {name=lp19a lab=VIN}
C {devices/lab_pin.sym} 2600 1130 1 0 {name=lp19b lab=sf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 1100 0 0 {name=CCV2 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1070 3 0 {name=lp20a lab=VIN}
C {devices/lab_pin.sym} 2660 1130 1 0 {name=lp20b lab=sf}
T {2 pF, VIN falling, for line steps} 2560 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1540 0 0 {name=MCF W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1510 0 1 {name=lp21a lab=df}
C {devices/lab_pin.sym} 1680 1540 0 0 {name=lp21b lab=vbn}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=lp21c lab=sf}
C {devices/lab_pin.sym} 1720 1540 0 1 {name=lp21d lab=VSS}
T {common gate, weak inversion at 0.5 uA} 1660 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1680 0 0 {name=MBF W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1650 0 1 {name=lp22a lab=sf}
C {devices/lab_pin.sym} 1680 1680 0 0 {name=lp22b lab=NBIAS}
C {devices/lab_pin.sym} 1720 1710 0 1 {name=lp22c lab=VSS}
C {devices/lab_pin.sym} 1720 1680 0 1 {name=lp22d lab=VSS}
T {half unit, idle current of MCF} 1660 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 1400 0 0 {name=MPXF W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 1370 0 1 {name=lp23a lab=VIN}
C {devices/lab_pin.sym} 1920 1400 0 0 {name=lp23b lab=df}
C {devices/lab_pin.sym} 1960 1430 0 1 {name=lp23c lab=df}
C {devices/lab_pin.sym} 1960 1400 0 1 {name=lp23d lab=VIN}
T {diode, carries the idle current} 1900 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1400 0 0 {name=MPYF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1370 0 1 {name=lp24a lab=VIN}
C {devices/lab_pin.sym} 2100 1400 0 0 {name=lp24b lab=df}
C {devices/lab_pin.sym} 2140 1430 0 1 {name=lp24c lab=nf}
C {devices/lab_pin.sym} 2140 1400 0 1 {name=lp24d lab=VIN}
T {twice MCF into nf} 2080 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1540 0 0 {name=MTF2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1510 0 1 {name=lp25a lab=nf}
C {devices/lab_pin.sym} 2100 1540 0 0 {name=lp25b lab=NBIAS}
C {devices/lab_pin.sym} 2140 1570 0 1 {name=lp25c lab=VSS}
C {devices/lab_pin.sym} 2140 1540 0 1 {name=lp25d lab=VSS}
T {dead zone, two units, 1.8 times MPYF at rest} 2080 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1540 0 0 {name=MNXF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1510 0 1 {name=lp26a lab=nf}
C {devices/lab_pin.sym} 2280 1540 0 0 {name=lp26b lab=nf}
C {devices/lab_pin.sym} 2320 1570 0 1 {name=lp26c lab=VSS}
C {devices/lab_pin.sym} 2320 1540 0 1 {name=lp26d lab=VSS}
T {minimum diode, fast} 2260 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1540 0 0 {name=MNYF W=16.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1510 0 1 {name=lp27a lab=OUT}
C {devices/lab_pin.sym} 2460 1540 0 0 {name=lp27b lab=nf}
C {devices/lab_pin.sym} 2500 1570 0 1 {name=lp27c lab=lf}
C {devices/lab_pin.sym} 2500 1540 0 1 {name=lp27d lab=VSS}
T {gate pull-down, 40 times MNXF} 2440 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1680 0 0 {name=MNLF W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1650 0 1 {name=lp28a lab=lf}
C {devices/lab_pin.sym} 2460 1680 0 0 {name=lp28b lab=NBIAS}
C {devices/lab_pin.sym} 2500 1710 0 1 {name=lp28c lab=VSS}
C {devices/lab_pin.sym} 2500 1680 0 1 {name=lp28d lab=VSS}
T {four units, empties CLF between edges} 2440 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CLF1 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 3 0 {name=lp29a lab=lf}
C {devices/lab_pin.sym} 1500 930 1 0 {name=lp29b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 900 0 0 {name=CLF2 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 870 3 0 {name=lp30a lab=lf}
C {devices/lab_pin.sym} 1560 930 1 0 {name=lp30b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 900 0 0 {name=CLF3 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 3 0 {name=lp31a lab=lf}
C {devices/lab_pin.sym} 1620 930 1 0 {name=lp31b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 900 0 0 {name=CLF4 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 870 3 0 {name=lp32a lab=lf}
C {devices/lab_pin.sym} 1680 930 1 0 {name=lp32b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 900 0 0 {name=CLF5 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 870 3 0 {name=lp33a lab=lf}
C {devices/lab_pin.sym} 1740 930 1 0 {name=lp33b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=CLF6 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 3 0 {name=lp34a lab=lf}
C {devices/lab_pin.sym} 1800 930 1 0 {name=lp34b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 900 0 0 {name=CLF7 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 870 3 0 {name=lp35a lab=lf}
C {devices/lab_pin.sym} 1860 930 1 0 {name=lp35b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 900 0 0 {name=CLF8 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 3 0 {name=lp36a lab=lf}
C {devices/lab_pin.sym} 1920 930 1 0 {name=lp36b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 900 0 0 {name=CLF9 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 870 3 0 {name=lp37a lab=lf}
C {devices/lab_pin.sym} 1980 930 1 0 {name=lp37b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 900 0 0 {name=CLF10 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 870 3 0 {name=lp38a lab=lf}
C {devices/lab_pin.sym} 2040 930 1 0 {name=lp38b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CLF11 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 3 0 {name=lp39a lab=lf}
C {devices/lab_pin.sym} 2100 930 1 0 {name=lp39b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 900 0 0 {name=CLF12 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 870 3 0 {name=lp40a lab=lf}
C {devices/lab_pin.sym} 2160 930 1 0 {name=lp40b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 900 0 0 {name=CLF13 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 3 0 {name=lp41a lab=lf}
C {devices/lab_pin.sym} 2220 930 1 0 {name=lp41b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 900 0 0 {name=CLF14 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 870 3 0 {name=lp42a lab=lf}
C {devices/lab_pin.sym} 2280 930 1 0 {name=lp42b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 900 0 0 {name=CLF15 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 870 3 0 {name=lp43a lab=lf}
C {devices/lab_pin.sym} 2340 930 1 0 {name=lp43b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CLF16 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 3 0 {name=lp44a lab=lf}
C {devices/lab_pin.sym} 2400 930 1 0 {name=lp44b lab=VSS}
T {16 pF, bounds the charge of one pull} 1460 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 900 0 0 {name=CCR1 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 870 3 0 {name=lp45a lab=SENSE}
C {devices/lab_pin.sym} 2600 930 1 0 {name=lp45b lab=gr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 900 0 0 {name=CCR2 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 870 3 0 {name=lp46a lab=SENSE}
C {devices/lab_pin.sym} 2660 930 1 0 {name=lp46b lab=gr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 900 0 0 {name=CCR3 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 870 3 0 {name=lp47a lab=SENSE}
C {devices/lab_pin.sym} 2720 930 1 0 {name=lp47b lab=gr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 900 0 0 {name=CCR4 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2780 870 3 0 {name=lp48a lab=SENSE}
C {devices/lab_pin.sym} 2780 930 1 0 {name=lp48b lab=gr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 900 0 0 {name=CCR5 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 870 3 0 {name=lp49a lab=SENSE}
C {devices/lab_pin.sym} 2840 930 1 0 {name=lp49b lab=gr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 900 0 0 {name=CCR6 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 870 3 0 {name=lp50a lab=SENSE}
C {devices/lab_pin.sym} 2900 930 1 0 {name=lp50b lab=gr}
T {6 pF, senses SENSE rising} 2560 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 1960 0 0 {name=RBR L=1750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 1930 3 0 {name=lp51a lab=gr}
C {devices/lab_pin.sym} 1740 1990 1 0 {name=lp51b lab=vbr}
C {devices/lab_pin.sym} 1720 1960 0 0 {name=lp51c lab=VSS}
T {1.7 MOhm, gr follows vbr with 10 us against CCR} 1700 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1960 0 0 {name=MPBR W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=lp52a lab=VIN}
C {devices/lab_pin.sym} 1480 1960 0 0 {name=lp52b lab=PBIAS}
C {devices/lab_pin.sym} 1520 1990 0 1 {name=lp52c lab=vbr}
C {devices/lab_pin.sym} 1520 1960 0 1 {name=lp52d lab=VIN}
T {half unit} 1460 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MNBR W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=lp53a lab=vbr}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=lp53b lab=vbr}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=lp53c lab=VSS}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=lp53d lab=VSS}
T {weak inversion, matched to MGR} 1460 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2100 0 0 {name=MGR W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2070 0 1 {name=lp54a lab=dr}
C {devices/lab_pin.sym} 1960 2100 0 0 {name=lp54b lab=gr}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=lp54c lab=VSS}
C {devices/lab_pin.sym} 2000 2100 0 1 {name=lp54d lab=VSS}
T {gate coupled to VOUT, copies MNBR at rest} 1940 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1960 0 0 {name=MPXR W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1930 0 1 {name=lp55a lab=VIN}
C {devices/lab_pin.sym} 1960 1960 0 0 {name=lp55b lab=dr}
C {devices/lab_pin.sym} 2000 1990 0 1 {name=lp55c lab=dr}
C {devices/lab_pin.sym} 2000 1960 0 1 {name=lp55d lab=VIN}
T {diode, carries the idle current} 1940 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1960 0 0 {name=MPYR W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1930 0 1 {name=lp56a lab=VIN}
C {devices/lab_pin.sym} 2140 1960 0 0 {name=lp56b lab=dr}
C {devices/lab_pin.sym} 2180 1990 0 1 {name=lp56c lab=nx}
C {devices/lab_pin.sym} 2180 1960 0 1 {name=lp56d lab=VIN}
T {1:1 into nx} 2120 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2100 0 0 {name=MTR2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2070 0 1 {name=lp57a lab=nx}
C {devices/lab_pin.sym} 2140 2100 0 0 {name=lp57b lab=NBIAS}
C {devices/lab_pin.sym} 2180 2130 0 1 {name=lp57c lab=VSS}
C {devices/lab_pin.sym} 2180 2100 0 1 {name=lp57d lab=VSS}
T {dead zone, one unit, 1.4 times the idle current of MPYR} 2120 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2100 0 0 {name=MNXR W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2070 0 1 {name=lp58a lab=nx}
C {devices/lab_pin.sym} 2320 2100 0 0 {name=lp58b lab=nx}
C {devices/lab_pin.sym} 2360 2130 0 1 {name=lp58c lab=VSS}
C {devices/lab_pin.sym} 2360 2100 0 1 {name=lp58d lab=VSS}
T {narrow, long diode for a large ratio} 2300 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2100 0 0 {name=MNYR W=300 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 2070 0 1 {name=lp59a lab=VOUT}
C {devices/lab_pin.sym} 2500 2100 0 0 {name=lp59b lab=nx}
C {devices/lab_pin.sym} 2540 2130 0 1 {name=lp59c lab=VSS}
C {devices/lab_pin.sym} 2540 2100 0 1 {name=lp59d lab=VSS}
T {sink from VOUT, W/L about 19000 times MNXR} 2480 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2100 0 0 {name=MNRN W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2070 0 1 {name=lp60a lab=RUN}
C {devices/lab_pin.sym} 2680 2100 0 0 {name=lp60b lab=nx}
C {devices/lab_pin.sym} 2720 2130 0 1 {name=lp60c lab=VSS}
C {devices/lab_pin.sym} 2720 2100 0 1 {name=lp60d lab=VSS}
T {short, about 500 times MNXR, RUN low while the sink acts} 2660 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2100 0 0 {name=MNTB W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2070 0 1 {name=lp61a lab=tbd}
C {devices/lab_pin.sym} 2860 2100 0 0 {name=lp61b lab=nx}
C {devices/lab_pin.sym} 2900 2130 0 1 {name=lp61c lab=tbl}
C {devices/lab_pin.sym} 2900 2100 0 1 {name=lp61d lab=VSS}
T {tail boost, about ten times MNXR} 2840 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2240 0 0 {name=MNTL W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2210 0 1 {name=lp62a lab=tbl}
C {devices/lab_pin.sym} 2860 2240 0 0 {name=lp62b lab=NBIAS}
C {devices/lab_pin.sym} 2900 2270 0 1 {name=lp62c lab=VSS}
C {devices/lab_pin.sym} 2900 2240 0 1 {name=lp62d lab=VSS}
T {one unit, caps the boost near 30 uA} 2840 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1960 0 0 {name=MPTD W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1930 0 1 {name=lp63a lab=VIN}
C {devices/lab_pin.sym} 2860 1960 0 0 {name=lp63b lab=tbd}
C {devices/lab_pin.sym} 2900 1990 0 1 {name=lp63c lab=tbd}
C {devices/lab_pin.sym} 2900 1960 0 1 {name=lp63d lab=VIN}
T {diode of the boost} 2840 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 1960 0 0 {name=MPTB W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 1930 0 1 {name=lp64a lab=VIN}
C {devices/lab_pin.sym} 3040 1960 0 0 {name=lp64b lab=tbd}
C {devices/lab_pin.sym} 3080 1990 0 1 {name=lp64c lab=tail}
C {devices/lab_pin.sym} 3080 1960 0 1 {name=lp64d lab=VIN}
T {thirty times into the tail} 3020 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 2100 0 0 {name=MNIF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3260 2070 0 1 {name=lp65a lab=nf}
C {devices/lab_pin.sym} 3220 2100 0 0 {name=lp65b lab=nx}
C {devices/lab_pin.sym} 3260 2130 0 1 {name=lp65c lab=VSS}
C {devices/lab_pin.sym} 3260 2100 0 1 {name=lp65d lab=VSS}
T {holds the pull-down off while the sink acts} 3200 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 2100 0 0 {name=MNIR W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 2070 0 1 {name=lp66a lab=nx}
C {devices/lab_pin.sym} 3400 2100 0 0 {name=lp66b lab=nf}
C {devices/lab_pin.sym} 3440 2130 0 1 {name=lp66c lab=VSS}
C {devices/lab_pin.sym} 3440 2100 0 1 {name=lp66d lab=VSS}
T {holds the sink off while the pull-down acts} 3380 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2300 0 0 {name=MNGH W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 2270 0 1 {name=lq901a lab=gr}
C {devices/lab_pin.sym} 1720 2300 0 0 {name=lq901b lab=HOLD}
C {devices/lab_pin.sym} 1760 2330 0 1 {name=lq901c lab=vbr}
C {devices/lab_pin.sym} 1760 2300 0 1 {name=lq901d lab=VSS}
T {holds the rise detector at rest while husreg wakes} 1700 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2300 0 0 {name=MNXH W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2270 0 1 {name=lq902a lab=nx}
C {devices/lab_pin.sym} 1880 2300 0 0 {name=lq902b lab=HOLD}
C {devices/lab_pin.sym} 1920 2330 0 1 {name=lq902c lab=VSS}
C {devices/lab_pin.sym} 1920 2300 0 1 {name=lq902d lab=VSS}
T {holds the sink off while husreg wakes} 1860 2340 0 0 0.15 0.15 {}
