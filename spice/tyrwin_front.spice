* TYRWIN front end: clocks, bias, sampler, ladder, array and latches, up to the SR outputs and CKE

.subckt tyrwin_front VIN REFH REFL CLK PD
+ Q01 Q02 Q03 Q04 Q05 Q06 Q07 Q08 Q09 Q10 Q11 Q12 Q13 Q14 Q15 CKE VDD VSS

* clocks and power-down
xclkgen CLK PD PHI PHIB STB CKE PDB VDD VSS tyrwin_clkgen
xbias PD VBN VDD VSS tyrwin_bias

* front end
xsampler VIN VH PHI PHIB VDD VSS tyrwin_sampler
xladder REFH REFL T1 T2 T3 T4 T5 T6 T7 T8 VSS tyrwin_ladder
xarray VH T1 T2 T3 T4 T5 T6 T7 T8 VBN PDB
+ O01P O02P O03P O04P O05P O06P O07P O08P O09P O10P O11P O12P O13P O14P O15P
+ O01N O02N O03N O04N O05N O06N O07N O08N O09N O10N O11N O12N O13N O14N O15N
+ VDD VSS tyrwin_array

* comparators, one per crossing
xlatch01 O01P O01N STB PDB Q01 VDD VSS tyrwin_latch
xlatch02 O02P O02N STB PDB Q02 VDD VSS tyrwin_latch
xlatch03 O03P O03N STB PDB Q03 VDD VSS tyrwin_latch
xlatch04 O04P O04N STB PDB Q04 VDD VSS tyrwin_latch
xlatch05 O05P O05N STB PDB Q05 VDD VSS tyrwin_latch
xlatch06 O06P O06N STB PDB Q06 VDD VSS tyrwin_latch
xlatch07 O07P O07N STB PDB Q07 VDD VSS tyrwin_latch
xlatch08 O08P O08N STB PDB Q08 VDD VSS tyrwin_latch
xlatch09 O09P O09N STB PDB Q09 VDD VSS tyrwin_latch
xlatch10 O10P O10N STB PDB Q10 VDD VSS tyrwin_latch
xlatch11 O11P O11N STB PDB Q11 VDD VSS tyrwin_latch
xlatch12 O12P O12N STB PDB Q12 VDD VSS tyrwin_latch
xlatch13 O13P O13N STB PDB Q13 VDD VSS tyrwin_latch
xlatch14 O14P O14N STB PDB Q14 VDD VSS tyrwin_latch
xlatch15 O15P O15N STB PDB Q15 VDD VSS tyrwin_latch

* estimated wire loads of the long top-level nets
* STB and PDB run the length of the latch column (about 300 um of metal 2)
CWSTB STB VSS 45f
CWPDB PDB VSS 60f
CWCKE CKE VSS 15f
CWPHI PHI VSS 8f
CWPHIB PHIB VSS 8f
CWVBN VBN VSS 40f
CWQ01 Q01 VSS 6f
CWQ02 Q02 VSS 6f
CWQ03 Q03 VSS 6f
CWQ04 Q04 VSS 6f
CWQ05 Q05 VSS 6f
CWQ06 Q06 VSS 6f
CWQ07 Q07 VSS 6f
CWQ08 Q08 VSS 6f
CWQ09 Q09 VSS 6f
CWQ10 Q10 VSS 6f
CWQ11 Q11 VSS 6f
CWQ12 Q12 VSS 6f
CWQ13 Q13 VSS 6f
CWQ14 Q14 VSS 6f
CWQ15 Q15 VSS 6f

.ends tyrwin_front
