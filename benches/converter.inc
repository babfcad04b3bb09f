* Full converter on transistors in its fixture

.include fixture.inc
.include ../spice/tyrwin.spice

xdut vin refh refl clk pd d3 d2 d1 d0 ready vdd 0 tyrwin
