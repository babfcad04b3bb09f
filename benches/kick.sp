* TYRWIN kick: front end on its own strobe, one conversion for each transition and a second side for 1, 8 and 15

* measure/kick.tcl includes converter_cosim.inc (front end, encoder in Icarus, fixture) and writes the
* input source, the stop time and the largest time step.

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vin_src) v(xdut.vh) v(xdut.stb) v(q01) v(q02) v(q03) v(q04) v(q05) v(q06) v(q07) v(q08) v(q09) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.1n $&stop 0 $&max_step
wrdata kick.txt v(clk) v(vin_src) v(xdut.vh) v(xdut.stb) v(q01) v(q02) v(q03) v(q04) v(q05) v(q06) v(q07) v(q08) v(q09) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage time
.endc

.end
