* TYRWIN model pedestal: held VH at the strobe against VIN at five levels, array as load

.csparam half={vdd/2}

vdd vdd 0 {vdd}

* CLK through 50 Ohm with 100 ps edges, rising at 10 ns of every 20 ns cycle
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 50
xclkgen clk 0 phi phib stb cke pdb vdd 0 tyrwin_clkgen
cwphi phi 0 8f
cwphib phib 0 8f
cstb stb 0 75f
ccke cke 0 40f
cpdb pdb 0 140f

* input through 500 Ohm, two cycles at each level, each change in track
vin vin_src 0 pwl(
+ 0 0.772 40.5n 0.772 40.55n 0.836 80.5n 0.836 80.55n 0.900
+ 120.5n 0.900 120.55n 0.964 160.5n 0.964 160.55n 1.028)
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
set num_threads=1
save vh stb
tran 20p 200n

* The pedestal is read where the latches read VH, at the strobe of the second hold of each level,
* so that the droop after it does not count.
let levels = vector(5)
let levels[0] = 0.772
let levels[1] = 0.836
let levels[2] = 0.900
let levels[3] = 0.964
let levels[4] = 1.028
let index = 0
foreach n 1 2 3 4 5
  let tedge = 30n + index * 40n
  meas tran tstrobe$n when v(stb)=$&half rise=1 from=$&tedge
  let tread = tstrobe$n
  meas tran held$n find v(vh) at=$&tread
  let ped = (held$n - levels[index]) * 1000
  echo "ped{$n}_mv = $&ped"
  let index = index + 1
end
rusage time
.endc

.end
