* TYRWIN array DC sweep: fifteen crossings of ladder and array against T_k

.csparam refl={vrefl}
.csparam step={(vrefh-vrefl)/16}

* The ladder and the bias are not part of the drawn array's configuration, so the deck brings their own.
.include ../build/xschem/tyrwin_ladder.spice
.include ../build/xschem/tyrwin_bias.spice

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

* array on a supply of its own, which carries only the eight tails
vdda vdda 0 {vdd}

xarray vh t1 t2 t3 t4 t5 t6 t7 t8 vbn pdb
+ op_01 op_02 op_03 op_04 op_05 op_06 op_07 op_08 op_09 op_10 op_11 op_12 op_13 op_14 op_15
+ on_01 on_02 on_03 on_04 on_05 on_06 on_07 on_08 on_09 on_10 on_11 on_12 on_13 on_14 on_15
+ vdda 0 tyrwin_array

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
save i(vdda) op_01 on_01 op_02 on_02 op_03 on_03 op_04 on_04 op_05 on_05 op_06 on_06 op_07 on_07 op_08 on_08 op_09 on_09 op_10 on_10 op_11 on_11 op_12 on_12 op_13 on_13 op_14 on_14 op_15 on_15
* 1 mV steps: the outputs are straight within a step near each crossing, so the crossings
* and gains read as at 0.25 mV, at a quarter of the time of the extracted array
dc vvh 0.76 1.04 1m
let errmax = 0
let gainmin = 1e9
let dnlmax = 0
let count = 0
let previous = 0
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  meas dc x$k when v(op_$k)=v(on_$k)
  let lo = x$k - 0.5m
  let hi = x$k + 0.5m
  meas dc plo$k find v(op_$k) at=$&lo
  meas dc nlo$k find v(on_$k) at=$&lo
  meas dc phi$k find v(op_$k) at=$&hi
  meas dc nhi$k find v(on_$k) at=$&hi
  let err = (x$k - $&refl - $k * $&step) * 1000
  let gain = ((phi$k - nhi$k) - (plo$k - nlo$k)) / 1m
  let cm = (phi$k + nhi$k) / 2
  echo "err$k = $&err"
  echo "gain$k = $&gain"
  echo "cm$k = $&cm"
  if abs(err) > errmax
    let errmax = abs(err)
  end
  if gain < gainmin
    let gainmin = gain
  end
  if count > 0
    let dnl = (x$k - previous) / $&step - 1
    if abs(dnl) > dnlmax
      let dnlmax = abs(dnl)
    end
  end
  let previous = x$k
  let count = count + 1
end
echo "err_max_mv = $&errmax"
echo "gain_min = $&gainmin"
echo "dnl_max_lsb = $&dnlmax"

* mean tail current and output common mode at crossing 8
meas dc idd08 find i(vdda) at=$&x08
meas dc cm08 find v(op_08) at=$&x08
let tail_ua = -idd08 / 8 * 1e6
echo "tail_ua = $&tail_ua"
echo "cm_v = $&cm08"
rusage time
.endc

.end
