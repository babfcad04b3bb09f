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
* Each Q drives two to four gate inputs of the synthesised encoder, and two kit inverters stand in for
* them. CKE clocks its ten flip-flops, and four inverters stand in for those.
xload01a q01 0 0 vdd vdd load01a sky130_fd_sc_hd__inv_1
xload01b q01 0 0 vdd vdd load01b sky130_fd_sc_hd__inv_1
xload02a q02 0 0 vdd vdd load02a sky130_fd_sc_hd__inv_1
xload02b q02 0 0 vdd vdd load02b sky130_fd_sc_hd__inv_1
xload03a q03 0 0 vdd vdd load03a sky130_fd_sc_hd__inv_1
xload03b q03 0 0 vdd vdd load03b sky130_fd_sc_hd__inv_1
xload04a q04 0 0 vdd vdd load04a sky130_fd_sc_hd__inv_1
xload04b q04 0 0 vdd vdd load04b sky130_fd_sc_hd__inv_1
xload05a q05 0 0 vdd vdd load05a sky130_fd_sc_hd__inv_1
xload05b q05 0 0 vdd vdd load05b sky130_fd_sc_hd__inv_1
xload06a q06 0 0 vdd vdd load06a sky130_fd_sc_hd__inv_1
xload06b q06 0 0 vdd vdd load06b sky130_fd_sc_hd__inv_1
xload07a q07 0 0 vdd vdd load07a sky130_fd_sc_hd__inv_1
xload07b q07 0 0 vdd vdd load07b sky130_fd_sc_hd__inv_1
xload08a q08 0 0 vdd vdd load08a sky130_fd_sc_hd__inv_1
xload08b q08 0 0 vdd vdd load08b sky130_fd_sc_hd__inv_1
xload09a q09 0 0 vdd vdd load09a sky130_fd_sc_hd__inv_1
xload09b q09 0 0 vdd vdd load09b sky130_fd_sc_hd__inv_1
xload10a q10 0 0 vdd vdd load10a sky130_fd_sc_hd__inv_1
xload10b q10 0 0 vdd vdd load10b sky130_fd_sc_hd__inv_1
xload11a q11 0 0 vdd vdd load11a sky130_fd_sc_hd__inv_1
xload11b q11 0 0 vdd vdd load11b sky130_fd_sc_hd__inv_1
xload12a q12 0 0 vdd vdd load12a sky130_fd_sc_hd__inv_1
xload12b q12 0 0 vdd vdd load12b sky130_fd_sc_hd__inv_1
xload13a q13 0 0 vdd vdd load13a sky130_fd_sc_hd__inv_1
xload13b q13 0 0 vdd vdd load13b sky130_fd_sc_hd__inv_1
xload14a q14 0 0 vdd vdd load14a sky130_fd_sc_hd__inv_1
xload14b q14 0 0 vdd vdd load14b sky130_fd_sc_hd__inv_1
xload15a q15 0 0 vdd vdd load15a sky130_fd_sc_hd__inv_1
xload15b q15 0 0 vdd vdd load15b sky130_fd_sc_hd__inv_1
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
