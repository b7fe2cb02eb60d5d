v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {husreg_ea: fast error amplifier, Miller capacitor across the pass device} -400 -560 0 0 0.4 0.4 {}
T {Gm is the input pair at 3 uA, about 44 uS; with Cm = 8 pF and beta 0.5 the main loop crosses near 0.35 MHz at no load} -400 -520 0 0 0.2 0.2 {}
T {OUT (the pass gate) is the only high-impedance node; past a 1.25 ratio of the stage-1 currents the excess sinks VOUT and speeds the pull-up, and RUN falls} -400 -500 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 220 -390 0 1 {name=l24c lab=sense}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l24d lab=VIN}
T {pass replica, 1/133 of its width} 160 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPL W=120 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l25a lab=sense}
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
C {sky130_fd_pr/nfet_01v8.sym} -120 900 0 0 {name=MNCA W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 870 0 1 {name=l40a lab=cpd}
C {devices/lab_pin.sym} -140 900 0 0 {name=l40b lab=na}
C {devices/lab_pin.sym} -100 930 0 1 {name=l40c lab=VSS}
C {devices/lab_pin.sym} -100 900 0 1 {name=l40d lab=VSS}
T {copy of the INN-side current} -160 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 760 0 0 {name=MPCD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 730 0 1 {name=l41a lab=VIN}
C {devices/lab_pin.sym} -140 760 0 0 {name=l41b lab=cpd}
C {devices/lab_pin.sym} -100 790 0 1 {name=l41c lab=cpd}
C {devices/lab_pin.sym} -100 760 0 1 {name=l41d lab=VIN}
T {pfet diode for the copy} -160 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 760 0 0 {name=MPCA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 730 0 1 {name=l42a lab=VIN}
C {devices/lab_pin.sym} 40 760 0 0 {name=l42b lab=cpd}
C {devices/lab_pin.sym} 80 790 0 1 {name=l42c lab=x}
C {devices/lab_pin.sym} 80 760 0 1 {name=l42d lab=VIN}
T {INN-side current into x} 20 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 900 0 0 {name=MNCB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 870 0 1 {name=l43a lab=x}
C {devices/lab_pin.sym} 40 900 0 0 {name=l43b lab=nb}
C {devices/lab_pin.sym} 80 930 0 1 {name=l43c lab=VSS}
C {devices/lab_pin.sym} 80 900 0 1 {name=l43d lab=VSS}
T {1.25 times the INP-side current} 20 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 900 0 0 {name=MNE W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 1 {name=l44a lab=x}
C {devices/lab_pin.sym} 220 900 0 0 {name=l44b lab=x}
C {devices/lab_pin.sym} 260 930 0 1 {name=l44c lab=VSS}
C {devices/lab_pin.sym} 260 900 0 1 {name=l44d lab=VSS}
T {excess diode, W/L 0.1 keeps the sink off below it} 200 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MNSK W=75 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 1 {name=l45a lab=VOUT}
C {devices/lab_pin.sym} 400 900 0 0 {name=l45b lab=x}
C {devices/lab_pin.sym} 440 930 0 1 {name=l45c lab=VSS}
C {devices/lab_pin.sym} 440 900 0 1 {name=l45d lab=VSS}
T {sink from VOUT, about 4800 times the excess} 380 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MNBO W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l46a lab=pd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l46b lab=x}
C {devices/lab_pin.sym} 620 930 0 1 {name=l46c lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l46d lab=VSS}
T {pull-up boost, 10 times the excess} 560 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1060 0 0 {name=MNRN W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l47a lab=RUN}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l47b lab=x}
C {devices/lab_pin.sym} 260 1090 0 1 {name=l47c lab=VSS}
C {devices/lab_pin.sym} 260 1060 0 1 {name=l47d lab=VSS}
T {copy of the excess, pulls RUN low} 200 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 760 0 0 {name=MPRN W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 730 0 1 {name=l48a lab=VIN}
C {devices/lab_pin.sym} 220 760 0 0 {name=l48b lab=PBIAS}
C {devices/lab_pin.sym} 260 790 0 1 {name=l48c lab=RUN}
C {devices/lab_pin.sym} 260 760 0 1 {name=l48d lab=VIN}
T {half a unit, 0.5 uA} 200 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1060 0 0 {name=MNDZ W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l49a lab=x}
C {devices/lab_pin.sym} 400 1060 0 0 {name=l49b lab=NBIAS}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l49c lab=VSS}
C {devices/lab_pin.sym} 440 1060 0 1 {name=l49d lab=VSS}
T {half an IBIAS unit, 0.5 uA dead zone} 380 1100 0 0 0.15 0.15 {}
