* TYRWIN latch offsets of one mismatch sample, each latch at its own crossing's common mode

* The ladder and array come first, exactly as in the offset bench, so that with the same seed they take
* the same mismatch, and the clock generator and latches draw theirs after them. measure/offset.tcl sets
* cm01 to cm15.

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

* VH in the middle of the window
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

* one latch for every crossing, each with the encoder's input buffer on Q
.subckt chain_latch stb pdb q vdd cm=1.35 vd=0
ep srcp 0 vol='cm + vd/2'
en srcn 0 vol='cm - vd/2'
rsp srcp inp 10k
rsn srcn inn 10k
cop inp 0 10f
con inn 0 10f
xdut inp inn stb pdb q vdd 0 tyrwin_latch
cwq q 0 6f
xload q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
cbuf qbuf 0 12f
.ends chain_latch

.param vd01=0 vd02=0 vd03=0 vd04=0 vd05=0 vd06=0 vd07=0 vd08=0
+ vd09=0 vd10=0 vd11=0 vd12=0 vd13=0 vd14=0 vd15=0
.csparam half={vdd/2}

* strobe and clear from the clock generator, one clock edge at 1 ns through 50 Ohm, its own PD low through 50 Ohm
* Q is read after STB falls, from the SR latches.
vclk clk_src 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 40n)
rclk clk_src clk 50
vpdc pdc_src 0 0
rpdc pdc_src pdc 50
xclkgen clk pdc phi phib stb cke pdbl vdd 0 tyrwin_clkgen

* latch column wires; PHI and PHIB share no stage with STB
cwstb stb 0 45f
cwpdb pdbl 0 60f
ctails pdbl 0 80f
cwphi phi 0 8f
cwphib phib 0 8f
ccke cke 0 40f

xlatch01 stb pdbl q01 vdd chain_latch cm={cm01} vd={vd01}
xlatch02 stb pdbl q02 vdd chain_latch cm={cm02} vd={vd02}
xlatch03 stb pdbl q03 vdd chain_latch cm={cm03} vd={vd03}
xlatch04 stb pdbl q04 vdd chain_latch cm={cm04} vd={vd04}
xlatch05 stb pdbl q05 vdd chain_latch cm={cm05} vd={vd05}
xlatch06 stb pdbl q06 vdd chain_latch cm={cm06} vd={vd06}
xlatch07 stb pdbl q07 vdd chain_latch cm={cm07} vd={vd07}
xlatch08 stb pdbl q08 vdd chain_latch cm={cm08} vd={vd08}
xlatch09 stb pdbl q09 vdd chain_latch cm={cm09} vd={vd09}
xlatch10 stb pdbl q10 vdd chain_latch cm={cm10} vd={vd10}
xlatch11 stb pdbl q11 vdd chain_latch cm={cm11} vd={vd11}
xlatch12 stb pdbl q12 vdd chain_latch cm={cm12} vd={vd12}
xlatch13 stb pdbl q13 vdd chain_latch cm={cm13} vd={vd13}
xlatch14 stb pdbl q14 vdd chain_latch cm={cm14} vd={vd14}
xlatch15 stb pdbl q15 vdd chain_latch cm={cm15} vd={vd15}

.control
set num_threads=1
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let low$k = -64e-3
  let high$k = 64e-3
end
let pass = 0

* binary search of all fifteen latches over +-64 mV, nine strobes, to 0.25 mV
save q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
while pass < 9
  foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let middle = (low$k + high$k) / 2
    alterparam vd$k = $&middle
  end
  reset
  tran 20p 13.5n
  foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let qwave = v(q$k)
    let qend = qwave[length(qwave) - 1]
    let middle = (low$k + high$k) / 2
    if qend > $&half
      let high$k = middle
    else
      let low$k = middle
    end
  end
  let pass = pass + 1
end

foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let offset = (low$k + high$k) / 2 * 1000
  echo "latch$k = $&offset"
end
rusage time
.endc

.end
