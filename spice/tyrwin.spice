* TYRWIN top level

.include tyrwin_front.spice

.subckt tyrwin VIN REFH REFL CLK PD D3 D2 D1 D0 READY VDD VSS
xfront VIN REFH REFL CLK PD
+ Q01 Q02 Q03 Q04 Q05 Q06 Q07 Q08 Q09 Q10 Q11 Q12 Q13 Q14 Q15 CKE VDD VSS tyrwin_front

* encoder
xencoder Q01 Q02 Q03 Q04 Q05 Q06 Q07 Q08 Q09 Q10 Q11 Q12 Q13 Q14 Q15 CKE PD
+ D0 D1 D2 D3 READY VDD VSS tyrwin_encoder

.ends tyrwin
