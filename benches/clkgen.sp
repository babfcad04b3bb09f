* tyrwin_clkgen strobe delay, sampler phase and power-down current

.csparam half={vdd/2}

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vss vss 0 0

* clock, rising at 10 ns and every 20 ns after
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* power-down released at 125 ns, with CLK low
vpd pdsrc 0 pwl(0 {vdd} 125n {vdd} 125.1n 0)
rpd pdsrc pd 50

xdut clk pd phi phib stb cke pdb vdd vss tyrwin_clkgen

* the sampler on its switch gates, VH carrying the array's gates
vin vinsrc 0 0.9
rin vinsrc vin 500
xsampler vin vh phi phib vdd vss tyrwin_sampler
cgates vh 0 350f

* encoder clock pins and wire
ccke cke 0 40f

* strobe and clear lines carry the fifteen latches on their own supply
CWSTB stb 0 45f
CWPDB pdb 0 60f
ctails pdb 0 80f
vcm cm 0 1.35
xlatch01 cm cm stb pdb q01 vload vss tyrwin_latch
xlatch02 cm cm stb pdb q02 vload vss tyrwin_latch
xlatch03 cm cm stb pdb q03 vload vss tyrwin_latch
xlatch04 cm cm stb pdb q04 vload vss tyrwin_latch
xlatch05 cm cm stb pdb q05 vload vss tyrwin_latch
xlatch06 cm cm stb pdb q06 vload vss tyrwin_latch
xlatch07 cm cm stb pdb q07 vload vss tyrwin_latch
xlatch08 cm cm stb pdb q08 vload vss tyrwin_latch
xlatch09 cm cm stb pdb q09 vload vss tyrwin_latch
xlatch10 cm cm stb pdb q10 vload vss tyrwin_latch
xlatch11 cm cm stb pdb q11 vload vss tyrwin_latch
xlatch12 cm cm stb pdb q12 vload vss tyrwin_latch
xlatch13 cm cm stb pdb q13 vload vss tyrwin_latch
xlatch14 cm cm stb pdb q14 vload vss tyrwin_latch
xlatch15 cm cm stb pdb q15 vload vss tyrwin_latch

.control
set num_threads=1
save v(clk) v(phi) v(phib) v(vh) v(stb) v(cke) v(pdb) i(vdd)
tran 10p 200n

* power-down current over five cycles with CLK running
meas tran idd_avg avg i(vdd) from=20n to=120n
let idd_pd_ua = -idd_avg * 1e6
print idd_pd_ua

* no gated clock before the release
meas tran stb_pd_v max v(stb) from=1n to=125n
meas tran cke_pd_v max v(cke) from=1n to=125n
meas tran phi_pd_v max v(phi) from=1n to=125n
print stb_pd_v cke_pd_v phi_pd_v

* first CKE edge comes from the first CLK edge after the release
meas tran tclk1 when v(clk)=$&half rise=7
meas tran tcke1 when v(cke)=$&half rise=1
let cke_first_ns = (tcke1 - tclk1) * 1e9
print cke_first_ns

* strobe and phase timing on the second enabled edge
meas tran tclk when v(clk)=$&half rise=8
meas tran tstb when v(stb)=$&half rise=2
meas tran tphi when v(phi)=$&half fall=2 from=126n
meas tran tphib when v(phib)=$&half rise=2 from=126n
meas tran tclkf when v(clk)=$&half fall=8
meas tran tstbf when v(stb)=$&half fall=2
let ts_ns = (tstb - tclk) * 1e9
let tphi_ns = (tphi - tclk) * 1e9
let tstb_fall_ns = (tstbf - tclkf) * 1e9
let tphib_ns = (tphib - tclk) * 1e9
print ts_ns tphi_ns tphib_ns tstb_fall_ns
rusage time
.endc

.end
