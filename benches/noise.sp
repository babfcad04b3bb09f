* TYRWIN noise: front end held in track at a crossing, noise at VH and at the array's outputs

* measure/noise.tcl includes the front end and writes the input level (.param level) and the crossing's net
* names in place of the tokens between @ signs.

* .noise fails under KLU, which the sign-off header selects, so this deck goes back to Sparse.
.option sparse

vdd vdd 0 {vdd}

* references through 10 Ohm
vrefh refh_src 0 {vrefh}
rrefh refh_src refh 10
vrefl refl_src 0 {vrefl}
rrefl refl_src refl 10

* CLK is low at the operating point, so the sampler tracks. The transient's second edge, at 30 ns, gives
* the strobe whose start the latch noise is read from. PD low.
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50

* input through the 500 Ohm drive of the datasheet
vin vin_src 0 dc {level} ac 1
rin vin_src vin 500

xdut vin refh refl clk pd
+ q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 cke vdd 0 tyrwin_front

* each SR output and CKE drive the encoder's first gate
xload01 q01 0 0 vdd vdd load01 sky130_fd_sc_hd__inv_1
xload02 q02 0 0 vdd vdd load02 sky130_fd_sc_hd__inv_1
xload03 q03 0 0 vdd vdd load03 sky130_fd_sc_hd__inv_1
xload04 q04 0 0 vdd vdd load04 sky130_fd_sc_hd__inv_1
xload05 q05 0 0 vdd vdd load05 sky130_fd_sc_hd__inv_1
xload06 q06 0 0 vdd vdd load06 sky130_fd_sc_hd__inv_1
xload07 q07 0 0 vdd vdd load07 sky130_fd_sc_hd__inv_1
xload08 q08 0 0 vdd vdd load08 sky130_fd_sc_hd__inv_1
xload09 q09 0 0 vdd vdd load09 sky130_fd_sc_hd__inv_1
xload10 q10 0 0 vdd vdd load10 sky130_fd_sc_hd__inv_1
xload11 q11 0 0 vdd vdd load11 sky130_fd_sc_hd__inv_1
xload12 q12 0 0 vdd vdd load12 sky130_fd_sc_hd__inv_1
xload13 q13 0 0 vdd vdd load13 sky130_fd_sc_hd__inv_1
xload14 q14 0 0 vdd vdd load14 sky130_fd_sc_hd__inv_1
xload15 q15 0 0 vdd vdd load15 sky130_fd_sc_hd__inv_1
xloadcke cke 0 0 vdd vdd loadcke sky130_fd_sc_hd__inv_1

* 1 kHz to 100 GHz. Flicker noise below 1 kHz moves the transitions as slowly as drift, so it is left out.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_vh = v(xdut.vh)
let op_outp = v(xdut.@outp@)
let op_outn = v(xdut.@outn@)
let op_drain = v(xdut.@latch@.dp)
let op_vbn = v(xdut.vbn)
echo "op_vh = $&op_vh"
echo "op_outp = $&op_outp"
echo "op_outn = $&op_outn"
echo "op_drain = $&op_drain"
echo "op_vbn = $&op_vbn"

noise v(xdut.vh) vin dec 20 1k 100g
setplot noise2
echo "vh_total = $&onoise_total"
setplot noise1
wrdata vh_spectrum.txt onoise_spectrum inoise_spectrum

noise v(xdut.@outp@,xdut.@outn@) vin dec 20 1k 100g
setplot noise3
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
echo "gain = $&gain"
wrdata out_spectrum.txt onoise_spectrum inoise_spectrum

tran 10p 40n 0 10p
wrdata strobe.txt v(clk) v(xdut.stb) v(xdut.@latch@.setb) v(xdut.@latch@.rstb)
rusage time
.endc

.end
