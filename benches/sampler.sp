* TYRWIN sampler: track time constant, hold pedestal and residue with the array as load

vdd vdd 0 {vdd}

* switch phases from the clock generator: CLK through 50 Ohm, 100 ps edges, rising at 10 ns of every
* 20 ns cycle, so PHI is high for track from 0 to 10 ns. The clock stops low after 19 pulses, so the
* sampler tracks from 380 ns on for the acquisition steps.
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n 19)
rclk clk_src clk 50
xclkgen clk 0 phi phib stb cke pdb vdd 0 tyrwin_clkgen
cwphi phi 0 8f
cwphib phib 0 8f
cstb stb 0 75f
ccke cke 0 40f
cpdb pdb 0 140f

* input through 500 Ohm. Two cycles at each of five levels, a full-window step, then
* three 16 mV steps 2 ns into track for the time constant, and a 64 mV step 2 ns into
* the last hold for the feedthrough. In the long track that follows, 0 V and VDD are each
* held for 20 ns and then step to 0.900 V, which is held for 60 ns.
vin vin_src 0 pwl(
+ 0 0.772 40.5n 0.772 40.55n 0.836 80.5n 0.836 80.55n 0.900
+ 120.5n 0.900 120.55n 0.964 160.5n 0.964 160.55n 1.028
+ 200.5n 1.028 200.55n 0.772 240.5n 0.772 240.55n 1.028
+ 260.5n 1.028 260.55n 0.780 282n 0.780 282.05n 0.796
+ 300.5n 0.796 300.55n 0.892 322n 0.892 322.05n 0.908
+ 340.5n 0.908 340.55n 1.004 362n 1.004 362.05n 1.020 372n 1.020 372.05n 0.956
+ 381n 0.956 381.05n 0 400n 0 400.05n 0.900 460n 0.900 460.05n {vdd} 480n {vdd} 480.05n 0.900)
rin vin_src vin 500

xsampler vin vh phi phib vdd 0 tyrwin_sampler

* the array as load, ladder from the references through 10 Ohm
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
xarray vh t1 t2 t3 t4 t5 t6 t7 t8 vbn pdb
+ op_01 op_02 op_03 op_04 op_05 op_06 op_07 op_08 op_09 op_10 op_11 op_12 op_13 op_14 op_15
+ on_01 on_02 on_03 on_04 on_05 on_06 on_07 on_08 on_09 on_10 on_11 on_12 on_13 on_14 on_15
+ vdd 0 tyrwin_array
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
save vh vin phi
* 20 ps steps read the pedestal within 0.06 mV of 5 ps steps, at a third of the time
tran 20p 540n

* pedestal, read 8 ns into the second hold at each level
let levels = vector(5)
let levels[0] = 0.772
let levels[1] = 0.836
let levels[2] = 0.900
let levels[3] = 0.964
let levels[4] = 1.028
let index = 0
foreach n 1 2 3 4 5
  let tread = 38n + index * 40n
  meas tran held$n find v(vh) at=$&tread
  let ped = (held$n - levels[index]) * 1000
  echo "ped{$n}_mv = $&ped"
  if index = 0
    echo "ped_low_mv = $&ped"
  end
  if index = 4
    echo "ped_high_mv = $&ped"
  end
  let index = index + 1
end

* residue of the previous sample, held value after the full-window step against the settled one
meas tran stepped find v(vh) at=258n
let residue = (stepped - held5) * 1000
echo "residue_mv = $&residue"

* time constant from the 10 to 90 % rise of each 16 mV step
let taumax = 0
let starts = vector(3)
let starts[0] = 282n
let starts[1] = 322n
let starts[2] = 362n
let bases = vector(3)
let bases[0] = 0.780
let bases[1] = 0.892
let bases[2] = 1.004
let index = 0
foreach n 1 2 3
  let tstart = starts[index]
  let vlow = bases[index] + 1.6m
  let vhigh = bases[index] + 14.4m
  meas tran trise$n when v(vh)=$&vlow rise=1 from=$&tstart
  meas tran tdone$n when v(vh)=$&vhigh rise=1 from=$&tstart
  let tau = (tdone$n - trise$n) / ln(9) * 1e9
  echo "tau{$n}_ns = $&tau"
  if tau > taumax
    let taumax = tau
  end
  let index = index + 1
end
echo "tau_ns = $&taumax"

* feedthrough of a VIN step in hold, mostly through the pfet junctions on the VIN well
meas tran vhbefore find v(vh) at=371.5n
meas tran vhafter find v(vh) at=379n
meas tran vinbefore find v(vin) at=371.5n
meas tran vinafter find v(vin) at=379n
let feedthrough = (vhafter - vhbefore) / (vinafter - vinbefore) * 100
echo "feedthrough_pct = $&feedthrough"

* acquisition: time from each step to 0.900 V until VH stays within 4 mV of its value 59.5 ns after
* the step, the last crossing of that band
meas tran settled_up find v(vh) at=459.5n
let deviation_up = abs(v(vh) - settled_up)
meas tran last_up when deviation_up=4m cross=last from=400n to=459.5n
let acq_up = (last_up - 400n) * 1e9
echo "acq_up_ns = $&acq_up"
meas tran settled_down find v(vh) at=539.5n
let deviation_down = abs(v(vh) - settled_down)
meas tran last_down when deviation_down=4m cross=last from=480n to=539.5n
let acq_down = (last_down - 480n) * 1e9
echo "acq_down_ns = $&acq_down"
if acq_up > acq_down
  echo "acq_ns = $&acq_up"
else
  echo "acq_ns = $&acq_down"
end
rusage time
.endc

.end
