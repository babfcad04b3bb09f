* TYRWIN model transitions: DC sweep of ladder and array, fifteen crossings of VH

vdd vdd 0 {vdd}
vpdb pdb 0 {vdd}

* references through 10 Ohm
vrefh refh_src 0 {vrefh}
rrefh refh_src refh 10
vrefl refl_src 0 {vrefl}
rrefl refl_src refl 10
xladder refh refl t1 t2 t3 t4 t5 t6 t7 t8 0 tyrwin_ladder

* bias from the generator, PD low through 50 Ohm
vpd pd_src 0 0
rpd pd_src pd 50
xbias pd vbn vdd 0 tyrwin_bias
cwvbn vbn 0 40f

vvh vh 0 0.9

xarray vh t1 t2 t3 t4 t5 t6 t7 t8 vbn pdb
+ op_01 op_02 op_03 op_04 op_05 op_06 op_07 op_08 op_09 op_10 op_11 op_12 op_13 op_14 op_15
+ on_01 on_02 on_03 on_04 on_05 on_06 on_07 on_08 on_09 on_10 on_11 on_12 on_13 on_14 on_15
+ vdd 0 tyrwin_array

.control
set num_threads=1
save op_01 on_01 op_02 on_02 op_03 on_03 op_04 on_04 op_05 on_05 op_06 on_06 op_07 on_07 op_08 on_08 op_09 on_09 op_10 on_10 op_11 on_11 op_12 on_12 op_13 on_13 op_14 on_14 op_15 on_15
* The outputs are straight within 1 mV of each crossing, so linear interpolation reads it exactly.
dc vvh 0.76 1.04 1m
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  meas dc x$k when v(op_$k)=v(on_$k)
end
rusage time
.endc

.end
