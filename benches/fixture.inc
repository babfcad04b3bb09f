* Converter fixture: supplies, references, clock, input and PD drive, output loads

.param tclk={1/fclk}
.param tedge=10n

vdd vdd 0 {vdd}

* references through 10 Ohm
vrefh refh_src 0 {vrefh}
rrefh refh_src refh 10
vrefl refl_src 0 {vrefl}
rrefl refl_src refl 10

* 50 MHz clock through 50 Ohm, 100 ps edges, first rising edge at tedge
vclk clk_src 0 pulse(0 {vdd} {tedge-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50

* input through the 500 Ohm drive of the datasheet
rin vin_src vin 500

* power-down pin through 50 Ohm
rpd pd_src pd 50

* each output drives one standard-cell input, on its own supply so that it is not counted
vload vload 0 {vdd}
xload0 d0 0 0 vload vload d0_load sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vload vload d1_load sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vload vload d2_load sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vload vload d3_load sky130_fd_sc_hd__inv_1
xloadr ready 0 0 vload vload ready_load sky130_fd_sc_hd__inv_1
