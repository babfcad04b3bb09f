* TYRWIN sine: 100 conversions of a coherent full-window 6.5 MHz sine (13 cycles in 100 samples)

.include converter_cosim.inc

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vin vin_src 0 sin(0.9 0.128 6.5meg)

* samples 0 to 10 are the wake-up; samples 11 to 110 are measured
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(xdut.vh) v(xdut.stb)
tran 0.1n 2242n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(xdut.vh) v(xdut.stb)
rusage time
.endc

.end
