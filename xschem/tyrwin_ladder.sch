v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 0 -260 0 0 0.4 0.4 {}
T {Units of about 510 Ohm (R3 to R9), so about 64 uA
from REFH to REFL and at most 1.2 kOhm at a tap} 200 60 0 0 0.2 0.2 {}
T {End sections, two in parallel, about 218 Ohm.
We keep them at 0.45 of a unit less the 10 Ohm reference
source, which widens the tap span by 1.3 % and cancels
the array's pull of the crossings toward the centre.} -20 -200 0 0 0.2 0.2 {}
T {Same end section as R1, R2} 900 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=REFH}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=REFL}
C {devices/opin.sym} -300 -40 0 0 {name=p3 lab=T1}
C {devices/opin.sym} -300 0 0 0 {name=p4 lab=T2}
C {devices/opin.sym} -300 40 0 0 {name=p5 lab=T3}
C {devices/opin.sym} -300 80 0 0 {name=p6 lab=T4}
C {devices/opin.sym} -200 -120 0 0 {name=p7 lab=T5}
C {devices/opin.sym} -200 -80 0 0 {name=p8 lab=T6}
C {devices/opin.sym} -200 -40 0 0 {name=p9 lab=T7}
C {devices/opin.sym} -200 0 0 0 {name=p10 lab=T8}
C {devices/iopin.sym} -200 40 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R1
L=2.57
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lR1a sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 0 30 0 0 {name=lR1b sig_type=std_logic lab=REFL}
C {devices/lab_pin.sym} -20 0 0 0 {name=lR1c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 0 0 0 {name=R2
L=2.57
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=lR2a sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 100 30 0 0 {name=lR2b sig_type=std_logic lab=REFL}
C {devices/lab_pin.sym} 80 0 0 0 {name=lR2c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=R3
L=3.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=lR3a sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 200 30 0 0 {name=lR3b sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 180 0 0 0 {name=lR3c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 0 0 0 {name=R4
L=3.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lR4a sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 300 30 0 0 {name=lR4b sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 280 0 0 0 {name=lR4c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=R5
L=3.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lR5a sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 400 30 0 0 {name=lR5b sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 380 0 0 0 {name=lR5c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 0 0 0 {name=R6
L=3.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=lR6a sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 500 30 0 0 {name=lR6b sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 480 0 0 0 {name=lR6c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=R7
L=3.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lR7a sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 600 30 0 0 {name=lR7b sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 580 0 0 0 {name=lR7c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 0 0 0 {name=R8
L=3.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lR8a sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 700 30 0 0 {name=lR8b sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 680 0 0 0 {name=lR8c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 0 0 0 {name=R9
L=3.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=lR9a sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 800 30 0 0 {name=lR9b sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 780 0 0 0 {name=lR9c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 0 0 0 {name=R10
L=2.57
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=lR10a sig_type=std_logic lab=REFH}
C {devices/lab_pin.sym} 900 30 0 0 {name=lR10b sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 880 0 0 0 {name=lR10c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 0 0 0 {name=R11
L=2.57
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=lR11a sig_type=std_logic lab=REFH}
C {devices/lab_pin.sym} 1000 30 0 0 {name=lR11b sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 980 0 0 0 {name=lR11c sig_type=std_logic lab=VSS}
