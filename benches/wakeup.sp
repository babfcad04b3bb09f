* TYRWIN wake-up: 0.908 V held, power-down released 5 ns before the first clock edge

.include converter.inc

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vin vin_src 0 0.908

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
tran 0.1n 822n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
rusage time
.endc

.end
