* TYRWIN ramp: 140 steps of 2 mV from 0.760 V, one conversion each

.include converter_cosim.inc

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* step i is sample 11 + i; it starts 8 ns after edge 10 + i, once the latches have decided, with a
* 100 ps slope
.param tstart={tedge + 10*tclk + 8n}
bin vin_src 0 v = 0.760 + 0.002 * max(0, min(139,
+ floor((time - tstart) / tclk) - 1 + min(1, ((time - tstart) / tclk - floor((time - tstart) / tclk)) * tclk / 100p)))

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
tran 0.1n 3042n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
rusage time
.endc

.end
