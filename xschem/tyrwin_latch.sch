v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=STB}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l9 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 220 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {tail, narrow and long so the common mode falls slowly} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2 L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l12 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 580 100 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 620 130 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {input pair, about 8 mV Vt sigma with little tail charge} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M3 L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l16 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 980 100 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {input pair, about 8 mV Vt sigma with little tail charge} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l20 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l21 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l22 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {regeneration, long because its mismatch reaches the input at 0.4} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l24 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l25 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l26 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {regeneration, long because its mismatch reaches the input at 0.4} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l29 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 220 330 0 0 {name=l30 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 220 300 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {regeneration, minimum, little effect on the offset} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l33 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 620 330 0 0 {name=l34 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 300 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {regeneration, minimum, little effect on the offset} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l38 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {precharge, minimum width for energy} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l41 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l42 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {precharge, minimum width for energy} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l45 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l46 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {set, minimum, Q rises well within the decision time} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 500 0 0 {name=l49 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 530 0 0 {name=l50 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 500 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {holds Q high, minimum} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l52 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 500 0 0 {name=l53 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 530 0 0 {name=l54 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 620 500 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {holds Q low, minimum} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l56 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 980 500 0 0 {name=l57 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {set side, next to VSS so SETB sees the same load in both states} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l61 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l62 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {reset, minimum, same load on RSTB as M10 on SETB} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l65 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l66 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {holds QB high, minimum} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 700 0 0 {name=l69 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 220 730 0 0 {name=l70 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 700 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {clear, forces QB high while PDB is low} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l72 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 700 0 0 {name=l73 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 730 0 0 {name=l74 sig_type=std_logic lab=QBN1}
C {devices/lab_pin.sym} 620 700 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {holds QB low, minimum} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l76 sig_type=std_logic lab=QBN1}
C {devices/lab_pin.sym} 980 700 0 0 {name=l77 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l78 sig_type=std_logic lab=QBN2}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {clear, opens the stack while PDB is low} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l80 sig_type=std_logic lab=QBN2}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l81 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {reset side, next to VSS like M13} 1460 740 0 0 0.2 0.2 {}
T {DP and DN have no precharge device. M4 and M5 charge them to a threshold below VDD, which saves} -200 320 0 0 0.3 0.3 {}
T {part of their swing. That charge ends in subthreshold, so without M20 the last decision stays on} -200 350 0 0 0.3 0.3 {}
T {DP - DN (24 mV at ss after a step of half the window) and pulls the next one its way.} -200 380 0 0 0.3 0.3 {}
T {PDB clears Q only while SETB is high. The clock generator holds STB low in power-down.} -200 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 700 0 0 {name=M20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l90 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l91 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l92 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l93 sig_type=std_logic lab=VDD}
T {equalizes DP and DN in reset, lvt so it conducts at 0.85 V, ss and -40 C} 1860 740 0 0 0.2 0.2 {}
