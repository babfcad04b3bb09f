v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=PHI}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=PHIB}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=STB}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=CKE}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=PDB}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l11 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 70 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {static, minimum width} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 100 0 0 {name=l15 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 620 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {static, minimum width} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l18 sig_type=std_logic lab=PDX}
C {devices/lab_pin.sym} 980 100 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {taper toward the PDB driver} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l22 sig_type=std_logic lab=PDX}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l23 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {taper toward the PDB driver} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 100 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l26 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l27 sig_type=std_logic lab=PDX}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {PDB carries about 0.2 pF of latches, tail switches and wire;
hvt: off in power-down with VDD across it, and it leaks at 85 C} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l30 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 180 300 0 0 {name=l31 sig_type=std_logic lab=PDX}
C {devices/lab_pin.sym} 220 330 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {PDB carries about 0.2 pF of latches, tail switches and wire} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l34 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 180 500 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 470 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 500 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {minimum load, it toggles in power-down} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 580 500 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 530 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {minimum load, it toggles in power-down} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l42 sig_type=std_logic lab=LU1}
C {devices/lab_pin.sym} 180 700 0 0 {name=l43 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 670 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 700 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {minimum, keeps power-down current low} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l46 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 580 700 0 0 {name=l47 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 670 0 0 {name=l48 sig_type=std_logic lab=LU1}
C {devices/lab_pin.sym} 620 700 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {clock device next to the output} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l50 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 980 700 0 0 {name=l51 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l52 sig_type=std_logic lab=LD1}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {clock device next to the output} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l54 sig_type=std_logic lab=LD1}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l55 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {minimum, keeps power-down current low} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l58 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 180 900 0 0 {name=l59 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 220 870 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 900 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {minimum, static in power-down} 260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l62 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 580 900 0 0 {name=l63 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 620 930 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 900 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {minimum, static in power-down} 660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l66 sig_type=std_logic lab=LU2}
C {devices/lab_pin.sym} 980 900 0 0 {name=l67 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {keeper, minimum} 1060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l70 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l71 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l72 sig_type=std_logic lab=LU2}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {keeper clock device, minimum} 1460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l74 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l75 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l76 sig_type=std_logic lab=LD2}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {keeper clock device, minimum} 1860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l78 sig_type=std_logic lab=LD2}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l79 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {keeper, minimum} 260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l82 sig_type=std_logic lab=PU}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l83 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {NOR stack, drives both switch drivers} 260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l86 sig_type=std_logic lab=PHIN}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l87 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l88 sig_type=std_logic lab=PU}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {NOR stack, drives both switch drivers} 660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l90 sig_type=std_logic lab=PHIN}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l91 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {PHI falls on the sampling edge, sets t_a} 1060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l94 sig_type=std_logic lab=PHIN}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l95 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {holds PHI low in power-down} 1460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l106 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l107 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {light load on CLK} 260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1700 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l110 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l111 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l113 sig_type=std_logic lab=VDD}
T {light load on ENL} 660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l114 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l115 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l116 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {clock device next to the output} 1060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l118 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l119 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {enable device at the rail, off in power-down} 1460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1700 0 0 {name=M29 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l122 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l123 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=l125 sig_type=std_logic lab=VDD}
T {drives the delay line and the strobe gate} 1860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l126 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l127 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {drives the delay line and the strobe gate} 260 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1900 0 0 {name=M31 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l130 sig_type=std_logic lab=CKE}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l131 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {encoder clock pins and wire, about 40 fF} 660 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l134 sig_type=std_logic lab=CKE}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l135 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {encoder clock pins and wire, about 40 fF} 1060 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=M33 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l138 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l139 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l141 sig_type=std_logic lab=VDD}
T {long channel sets the strobe delay} 260 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M34 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l142 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l143 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {long channel sets the strobe delay} 660 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2100 0 0 {name=M35 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l146 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l147 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l149 sig_type=std_logic lab=VDD}
T {long channel sets the strobe delay} 1060 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=M36 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l150 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l151 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {long channel sets the strobe delay} 1460 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=M37 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l154 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l155 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l157 sig_type=std_logic lab=VDD}
T {long channel sets the strobe delay} 1860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=M38 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l158 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l159 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {long channel sets the strobe delay} 260 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2300 0 0 {name=M39 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l162 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l163 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l165 sig_type=std_logic lab=VDD}
T {long channel sets the strobe delay} 660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2300 0 0 {name=M40 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l166 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l167 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1020 2330 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2300 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {long channel sets the strobe delay} 1060 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2500 0 0 {name=M41 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l170 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l171 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l173 sig_type=std_logic lab=VDD}
T {drives the strobe driver gates} 260 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=M42 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l174 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l175 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l177 sig_type=std_logic lab=VDD}
T {drives the strobe driver gates} 660 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=M43 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2470 0 0 {name=l178 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 980 2500 0 0 {name=l179 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 1020 2530 0 0 {name=l180 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {fast path, STB falls with CLK} 1060 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2500 0 0 {name=M44 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2470 0 0 {name=l182 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1380 2500 0 0 {name=l183 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 1420 2530 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {slow input at the rail} 1460 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 2500 0 0 {name=M45 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l186 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l187 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 2500 0 0 {name=l189 sig_type=std_logic lab=VDD}
T {fifteen latch tails and 45 fF of wire} 1860 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=M46 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l190 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l191 sig_type=std_logic lab=STBB}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {fifteen latch tails and 45 fF of wire} 260 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2800 0 0 {name=M23 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 0 {name=M23_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 2800 0 0 {name=M23_g sig_type=std_logic lab=PHIN}
C {devices/lab_pin.sym} 220 2830 0 0 {name=M23_b sig_type=std_logic lab=SPLITB}
C {devices/lab_pin.sym} 220 2800 0 0 {name=M23_k sig_type=std_logic lab=VDD}
T {inverting half of the phase splitter} 260 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 0 {name=M24_t sig_type=std_logic lab=SPLITB}
C {devices/lab_pin.sym} 580 2800 0 0 {name=M24_g sig_type=std_logic lab=PHIN}
C {devices/lab_pin.sym} 620 2830 0 0 {name=M24_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2800 0 0 {name=M24_k sig_type=std_logic lab=VSS}
T {inverting half of the phase splitter} 660 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=M64 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=M64_t sig_type=std_logic lab=SPLIT}
C {devices/lab_pin.sym} 980 2800 0 0 {name=M64_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=M64_b sig_type=std_logic lab=PHIN}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=M64_k sig_type=std_logic lab=VSS}
T {always-on gate, matches the splitter inverter delay} 1060 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2800 0 0 {name=M65 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 0 0 {name=M65_t sig_type=std_logic lab=SPLIT}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=M65_g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2830 0 0 {name=M65_b sig_type=std_logic lab=PHIN}
C {devices/lab_pin.sym} 1420 2800 0 0 {name=M65_k sig_type=std_logic lab=VDD}
T {always-on gate, matches the splitter inverter delay} 1460 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3000 0 0 {name=M60 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2970 0 0 {name=M60_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 3000 0 0 {name=M60_g sig_type=std_logic lab=SPLIT}
C {devices/lab_pin.sym} 220 3030 0 0 {name=M60_b sig_type=std_logic lab=PHIX}
C {devices/lab_pin.sym} 220 3000 0 0 {name=M60_k sig_type=std_logic lab=VDD}
T {second stage, same as on the PHIB side} 260 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=M61 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 0 {name=M61_t sig_type=std_logic lab=PHIX}
C {devices/lab_pin.sym} 580 3000 0 0 {name=M61_g sig_type=std_logic lab=SPLIT}
C {devices/lab_pin.sym} 620 3030 0 0 {name=M61_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 3000 0 0 {name=M61_k sig_type=std_logic lab=VSS}
T {second stage, same as on the PHIB side} 660 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 3000 0 0 {name=M66 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=M66_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 3000 0 0 {name=M66_g sig_type=std_logic lab=SPLITB}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=M66_b sig_type=std_logic lab=PHIBX}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=M66_k sig_type=std_logic lab=VDD}
T {second stage, same as on the PHI side} 1060 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3000 0 0 {name=M67 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2970 0 0 {name=M67_t sig_type=std_logic lab=PHIBX}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=M67_g sig_type=std_logic lab=SPLITB}
C {devices/lab_pin.sym} 1420 3030 0 0 {name=M67_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 3000 0 0 {name=M67_k sig_type=std_logic lab=VSS}
T {second stage, same as on the PHI side} 1460 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 3200 0 0 {name=M62 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3170 0 0 {name=M62_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 3200 0 0 {name=M62_g sig_type=std_logic lab=PHIX}
C {devices/lab_pin.sym} 220 3230 0 0 {name=M62_b sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 220 3200 0 0 {name=M62_k sig_type=std_logic lab=VDD}
T {PHI rise only starts a track phase} 260 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3200 0 0 {name=M63 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3170 0 0 {name=M63_t sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 580 3200 0 0 {name=M63_g sig_type=std_logic lab=PHIX}
C {devices/lab_pin.sym} 620 3230 0 0 {name=M63_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 3200 0 0 {name=M63_k sig_type=std_logic lab=VSS}
T {PHI fall, about 170 fF of nfet switch and dummy gates, 50 ps} 660 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=M68 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3170 0 0 {name=M68_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 3200 0 0 {name=M68_g sig_type=std_logic lab=PHIBX}
C {devices/lab_pin.sym} 1020 3230 0 0 {name=M68_b sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 1020 3200 0 0 {name=M68_k sig_type=std_logic lab=VDD}
T {PHIB rise, about 250 fF of pfet switch gates, 50 ps like PHI fall} 1060 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3200 0 0 {name=M69 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 0 0 {name=M69_t sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=M69_g sig_type=std_logic lab=PHIBX}
C {devices/lab_pin.sym} 1420 3230 0 0 {name=M69_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 3200 0 0 {name=M69_k sig_type=std_logic lab=VSS}
T {PHIB fall only starts a track phase} 1460 3240 0 0 0.2 0.2 {}
