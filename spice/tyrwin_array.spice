* TYRWIN preamplifier array

.subckt tyrwin_array VH T1 T2 T3 T4 T5 T6 T7 T8 VBN PDB
+ O01P O02P O03P O04P O05P O06P O07P O08P O09P O10P O11P O12P O13P O14P O15P
+ O01N O02N O03N O04N O05N O06N O07N O08N O09N O10N O11N O12N O13N O14N O15N
+ VDD VSS

* dummy units, tails off
xdummy1 VSS VSS DUMMY1P DUMMY1N VSS VSS VDD VSS tyrwin_preamp
xdummy2 VSS VSS DUMMY2P DUMMY2N VSS VSS VDD VSS tyrwin_preamp

* input pairs, pair j gives crossing 2j-1
xpair1 VH T1 O01P O01N VBN PDB VDD VSS tyrwin_preamp
xpair2 VH T2 O03P O03N VBN PDB VDD VSS tyrwin_preamp
xpair3 VH T3 O05P O05N VBN PDB VDD VSS tyrwin_preamp
xpair4 VH T4 O07P O07N VBN PDB VDD VSS tyrwin_preamp
xpair5 VH T5 O09P O09N VBN PDB VDD VSS tyrwin_preamp
xpair6 VH T6 O11P O11N VBN PDB VDD VSS tyrwin_preamp
xpair7 VH T7 O13P O13N VBN PDB VDD VSS tyrwin_preamp
xpair8 VH T8 O15P O15N VBN PDB VDD VSS tyrwin_preamp

* averaging network
* Each 29 kOhm averaging resistor (about the load) is split in two, and its midpoint
* gives the even crossing between two pairs.
xravg1 O01P O02P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg2 O02P O03P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg3 O01N O02N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg4 O02N O03N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg5 O03P O04P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg6 O04P O05P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg7 O03N O04N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg8 O04N O05N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg9 O05P O06P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg10 O06P O07P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg11 O05N O06N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg12 O06N O07N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg13 O07P O08P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg14 O08P O09P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg15 O07N O08N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg16 O08N O09N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg17 O09P O10P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg18 O10P O11P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg19 O09N O10N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg20 O10N O11N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg21 O11P O12P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg22 O12P O13P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg23 O11N O12N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg24 O12N O13N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg25 O13P O14P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg26 O14P O15P VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg27 O13N O14N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1
xravg28 O14N O15N VSS sky130_fd_pr__res_high_po_0p69 L=30 mult=1 m=1

* end termination
* About 80 kOhm from each end node to the opposite output of the far end. We set the
* value on the array sweep at tt, ss and ff, together with the ladder's end sections,
* because a resistor to the common mode cannot move an end crossing.
* Each resistor is drawn as a series chain of strips, half of them beside each end unit,
* and every strip adds its own end resistance, so the chain is written out here as drawn.
* The strips follow termination_l in scripts/array_layout.tcl. Each side gets
* ceil(termination_l / (2 average_l)) strips unless the room beside the end unit caps it,
* and each strip is termination_l over the strip count, rounded to 10 nm. The script
* prints both, and for 158 um they are 6 strips of 26.33 um. Change the two files together.
xrterm1_1 O01P RTERM1_1 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm1_2 RTERM1_1 RTERM1_2 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm1_3 RTERM1_2 RTERM1_3 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm1_4 RTERM1_3 RTERM1_4 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm1_5 RTERM1_4 RTERM1_5 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm1_6 RTERM1_5 O15N VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm2_1 O01N RTERM2_1 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm2_2 RTERM2_1 RTERM2_2 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm2_3 RTERM2_2 RTERM2_3 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm2_4 RTERM2_3 RTERM2_4 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm2_5 RTERM2_4 RTERM2_5 VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1
xrterm2_6 RTERM2_5 O15P VSS sky130_fd_pr__res_high_po_0p69 L=26.33 mult=1 m=1

.ends tyrwin_array
