v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=PD}
C {devices/opin.sym} -200 -360 0 0 {name=p2 lab=VBN}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
W=5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {replica of an input device at its current density, 4.1 uA in 5 um at tt, so gm x R_L tracks.
The core is four copies (mult 4), so its nodes stay as fast as before with MP5 four times larger} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2
W=20
L=0.5
nf=4
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {four units of MN1, K = 4, four copies with the core} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=RB1
L=34
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {RB1 to RB4 in parallel, one for each copy of the core, so each copy of MN1 keeps gm near 1.3 / RB1.
Each tail copies 2.7 times the core current (45 uA at tt). Four resistors, since the kit's
resistor model takes mult for its mismatch only} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5600 0 0 0 {name=RB2
L=34
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5600 -30 0 0 {name=l60 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 5600 30 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {copy of RB1} 5640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 6000 0 0 0 {name=RB3
L=34
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l63 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {copy of RB1} 6040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 6400 0 0 0 {name=RB4
L=34
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l66 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {copy of RB1} 6440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP3
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {lvt diode keeps MN2 out of triode at 1.62 V and -40 C, four copies with the core} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP4
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {copies MP3, 1:1} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=RG
L=2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l20 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {splits the mirror gate net so the loop bench can open the loop there. Its pole on the
fourfold gates is near 300 MHz, where the loop gain is far below its DC value} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MP5
W=16
L=1
nf=4
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {four copies of 16/1, 65 uA into MN6 at tt. Copies (mult) rather than 16 fingers, which the kit's
ss and ff models would move by 0.4 %, keep every tail current as it was} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN6
W=12
L=0.5
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {same device and L as the tails, ratio set for 60 uA a tail at a 0.2 V drain. Four copies with MP5
hold VBN near 0.8 kOhm, so a kick through the tails' Cgd dies in 0.8 ns (1.0 ns at ss)} 2840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPW
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l32 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {weak pull-up of the start-up sense node, off in power-down. It gives 1.4 uA at tt
and 2.4 uA at ff, high resistors, -40 C and 1.98 V} 3240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MNX
W=5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l35 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l36 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {copy of MN1 with its four copies, so it can sink the whole core current, at least five times
MPW's pull-up (startup.margin 0.20 at ff, high resistors, -40 C, the least)} 3640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MNXPD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l40 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {holds the start-up off in power-down} 4040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MNST
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l43 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l44 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {start-up pull-down of the mirror gates, short kick} 4440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MSN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l47 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l48 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {power-down switch of the core} 4840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MSV
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l52 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {power-down clamp of VBN, discharges 1.3 pF in a few ns} 5240 -20 0 0 0.2 0.2 {}
