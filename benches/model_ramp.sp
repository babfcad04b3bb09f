* TYRWIN model ramp: the front end through the fifteen SR outputs, one conversion for each step

* measure/model.tcl sets first_v, step_v, steps, wake_cycles and stop, and includes tyrwin_front, the
* converter up to the SR outputs and CKE.
.param tclk={1/fclk}
.param tedge=10n

* KLU runs the ramp in about 70 % of the CPU time of the default solver.
.options klu

vdd vdd 0 {vdd}

* references through 10 Ohm
vrefh refh_src 0 {vrefh}
rrefh refh_src refh 10
vrefl refl_src 0 {vrefl}
rrefl refl_src refl 10

* 50 MHz clock through 50 Ohm, 100 ps edges, first rising edge at tedge
vclk clk_src 0 pulse(0 {vdd} {tedge-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50

* input through 500 Ohm, PD through 50 Ohm
rin vin_src vin 500
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_src pd 50

xdut vin refh refl clk pd
+ q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+ cke vdd 0 tyrwin_front

* encoder input load
* Each Q drives one buf_2 of the synthesised encoder, which carries the largest buffer load of the
* encoder (10.5 fF of gate pins) and its wire. CKE clocks its ten flip-flops, and four inverters stand in
* for those.
xload01 q01 0 0 vdd vdd qbuf01 sky130_fd_sc_hd__buf_2
xload02 q02 0 0 vdd vdd qbuf02 sky130_fd_sc_hd__buf_2
xload03 q03 0 0 vdd vdd qbuf03 sky130_fd_sc_hd__buf_2
xload04 q04 0 0 vdd vdd qbuf04 sky130_fd_sc_hd__buf_2
xload05 q05 0 0 vdd vdd qbuf05 sky130_fd_sc_hd__buf_2
xload06 q06 0 0 vdd vdd qbuf06 sky130_fd_sc_hd__buf_2
xload07 q07 0 0 vdd vdd qbuf07 sky130_fd_sc_hd__buf_2
xload08 q08 0 0 vdd vdd qbuf08 sky130_fd_sc_hd__buf_2
xload09 q09 0 0 vdd vdd qbuf09 sky130_fd_sc_hd__buf_2
xload10 q10 0 0 vdd vdd qbuf10 sky130_fd_sc_hd__buf_2
xload11 q11 0 0 vdd vdd qbuf11 sky130_fd_sc_hd__buf_2
xload12 q12 0 0 vdd vdd qbuf12 sky130_fd_sc_hd__buf_2
xload13 q13 0 0 vdd vdd qbuf13 sky130_fd_sc_hd__buf_2
xload14 q14 0 0 vdd vdd qbuf14 sky130_fd_sc_hd__buf_2
xload15 q15 0 0 vdd vdd qbuf15 sky130_fd_sc_hd__buf_2
cbuf01 qbuf01 0 12f
cbuf02 qbuf02 0 12f
cbuf03 qbuf03 0 12f
cbuf04 qbuf04 0 12f
cbuf05 qbuf05 0 12f
cbuf06 qbuf06 0 12f
cbuf07 qbuf07 0 12f
cbuf08 qbuf08 0 12f
cbuf09 qbuf09 0 12f
cbuf10 qbuf10 0 12f
cbuf11 qbuf11 0 12f
cbuf12 qbuf12 0 12f
cbuf13 qbuf13 0 12f
cbuf14 qbuf14 0 12f
cbuf15 qbuf15 0 12f
xloadcke1 cke 0 0 vdd vdd loadcke1 sky130_fd_sc_hd__inv_1
xloadcke2 cke 0 0 vdd vdd loadcke2 sky130_fd_sc_hd__inv_1
xloadcke3 cke 0 0 vdd vdd loadcke3 sky130_fd_sc_hd__inv_1
xloadcke4 cke 0 0 vdd vdd loadcke4 sky130_fd_sc_hd__inv_1

* Step i is the sample of edge wake_cycles + 1 + i. It starts 8 ns after the edge before, once the
* latches have decided, with a 100 ps slope.
.param tstart={tedge + wake_cycles*tclk + 8n}
bin vin_src 0 v = first_v + step_v * max(0, min(steps - 1,
+ floor((time - tstart) / tclk) - 1 + min(1, ((time - tstart) / tclk - floor((time - tstart) / tclk)) * tclk / 100p)))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vin_src) v(q01) v(q02) v(q03) v(q04) v(q05) v(q06) v(q07) v(q08) v(q09) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.1n $&stop
wrdata ramp.txt v(clk) v(vin_src) v(q01) v(q02) v(q03) v(q04) v(q05) v(q06) v(q07) v(q08) v(q09) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage time
.endc

.end
