* Front end on transistors and the synthesised encoder in Icarus, in the converter's fixture

.include fixture.inc
.include ../spice/tyrwin_front.spice
.include ../build/encoder/tyrwin_encoder_cosim.spice

xdut vin refh refl clk pd
+ q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 cke vdd 0 tyrwin_front
xencoder q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 cke pd
+ d0 d1 d2 d3 ready vdd 0 tyrwin_encoder_cosim
