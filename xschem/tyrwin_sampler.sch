v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input sampler} -200 -360 0 0 0.4 0.4 {}
T {Sized for a track time constant under 0.8 ns at VIN = 0.90 V,
ss, -40 C, 1.62 V, where both halves sit near threshold} 160 -120 0 0 0.2 0.2 {}
T {The pfet carries most of the mid-window conductance at ss, so it is
the wide half. Its well is on VIN to remove body effect, and L = 0.35
is the lvt pfet minimum.} 160 40 0 0 0.2 0.2 {}
T {Dummies on the VH side take up the channel charge that the switch
releases at the sampling edge. Their widths (15 and 32 um) were set on
the sampler bench at tt, ss and ff with the clock generator's own edges.} 460 -120 0 0 0.2 0.2 {}
T {The dummy pfet shares the main pfet's well on VIN, so its threshold
tracks the main pfet at every corner. With its own well on VH the
pedestal moved 25 mV between ss and ff. The cost is more VIN to VH
feedthrough in hold through its junctions.} 460 100 0 0 0.2 0.2 {}
T {About 75 fF. The drawn array's gates and wiring load VH with about
0.4 pF, and 0.1 pF here put tau at ss at 0.82 ns.} 460 200 0 0 0.2 0.2 {}
T {VH wire to the array} 660 200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -120 -300 0 0 {name=p2 lab=VH}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=PHI}
C {devices/ipin.sym} -200 -220 0 0 {name=p4 lab=PHIB}
C {devices/iopin.sym} -120 -260 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -120 -220 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M1
L=0.15
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l3 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 60 0 0 {name=M2
L=0.35
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 60 0 0 {name=l6 sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 120 90 0 0 {name=l7 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 120 60 0 0 {name=l8 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M3
L=0.15
W=15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=PHIB}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 60 0 0 {name=M4
L=0.35
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 420 60 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 220 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l17 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 420 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 620 220 0 0 {name=CWVH
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 190 0 0 {name=l19 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 620 250 0 0 {name=l20 sig_type=std_logic lab=VSS}
