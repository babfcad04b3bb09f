* TYRWIN array offset: crossing errors of one mismatch sample

.csparam refl={vrefl}
.csparam step={(vrefh-vrefl)/16}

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

* one latch input on every output
clp01 op_01 0 5f
cln01 on_01 0 5f
clp02 op_02 0 5f
cln02 on_02 0 5f
clp03 op_03 0 5f
cln03 on_03 0 5f
clp04 op_04 0 5f
cln04 on_04 0 5f
clp05 op_05 0 5f
cln05 on_05 0 5f
clp06 op_06 0 5f
cln06 on_06 0 5f
clp07 op_07 0 5f
cln07 on_07 0 5f
clp08 op_08 0 5f
cln08 on_08 0 5f
clp09 op_09 0 5f
cln09 on_09 0 5f
clp10 op_10 0 5f
cln10 on_10 0 5f
clp11 op_11 0 5f
cln11 on_11 0 5f
clp12 op_12 0 5f
cln12 on_12 0 5f
clp13 op_13 0 5f
cln13 on_13 0 5f
clp14 op_14 0 5f
cln14 on_14 0 5f
clp15 op_15 0 5f
cln15 on_15 0 5f

.control
save op_01 on_01 op_02 on_02 op_03 on_03 op_04 on_04 op_05 on_05 op_06 on_06 op_07 on_07 op_08 on_08 op_09 on_09 op_10 on_10 op_11 on_11 op_12 on_12 op_13 on_13 op_14 on_14 op_15 on_15
* 1 mV steps, as in the array bench
dc vvh 0.76 1.04 1m
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  meas dc x$k when v(op_$k)=v(on_$k)
  let offset = (x$k - $&refl - $k * $&step) * 1000
  echo "os$k = $&offset"
end

* gain and output common mode at every crossing, for the latch search
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let at = x$k - 0.5m
  meas dc pl$k find v(op_$k) at=$&at
  meas dc nl$k find v(on_$k) at=$&at
  let at = x$k + 0.5m
  meas dc ph$k find v(op_$k) at=$&at
  meas dc nh$k find v(on_$k) at=$&at
  let at = x$k
  meas dc pc$k find v(op_$k) at=$&at
  meas dc nc$k find v(on_$k) at=$&at
  let gain = ((ph$k - nh$k) - (pl$k - nl$k)) / 1m
  let cm = (pc$k + nc$k) / 2
  echo "gain$k = $&gain"
  echo "cm$k = $&cm"
end
rusage time
.endc

.end
