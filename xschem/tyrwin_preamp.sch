v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier unit} -200 -360 0 0 0.4 0.4 {}
T {30 um per side runs near 1 uA/um, so the common source stays above
0.12 V at VH = 0.772 V, ss, -40 C. L = 0.5 for matching.} 340 -60 0 0 0.2 0.2 {}
T {About 29 kOhm, a 0.67 V drop at tt. The bias holds gm x R_L,
so the pair gain is 11 to 13 at every corner} 340 -190 0 0 0.2 0.2 {}
T {Wide and short, so it drops a few mV at 60 uA} 340 140 0 0 0.2 0.2 {}
T {Fixed tail size shared with the bias block,
45 uA at tt from tyrwin_bias} 340 280 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -120 -300 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -120 -260 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -200 -180 0 0 {name=p6 lab=PDB}
C {devices/iopin.sym} -120 -220 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -120 -180 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 120 -150 0 0 {name=R1
L=60
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 -150 0 0 {name=R2
L=60
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 0 0 0 {name=l8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l9 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M3
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 180 150 0 0 {name=l16 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 220 180 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 150 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4
L=0.5
W=36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 300 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l102 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l103 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l105 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l106 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 920 30 0 0 {name=l107 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {Output clamp, off near a crossing. A fully steered pair
would drop 1.6 V on R_L and put the VH device in triode,
whose channel then loads VH} 700 -110 0 0 0.2 0.2 {}
