* TYRWIN wake-up: 0.908 V held, power-down released 5 ns before the first clock edge, then a one-period PD pulse

.include converter.inc

* The pulse rises 7 ns after edge 30, while the latches decide, and lasts one clock period
.param tpulse={tedge + 29*tclk + 7n}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {tpulse} 0 {tpulse+100p} {vdd} {tpulse+tclk} {vdd} {tpulse+tclk+100p} 0)
vin vin_src 0 0.908

* 29 codes are read before the pulse and 31 after it
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(pd)
tran 0.1n 1242n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(pd)
rusage time
.endc

.end
