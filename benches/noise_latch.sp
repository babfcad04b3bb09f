* TYRWIN noise: a latch's input pair and tail at the start of the strobe

* measure/noise.tcl writes the gate and drain levels (.param gate, drain) that the front end's operating point
* gives at the crossing. The devices are tyrwin_latch's XM1 to XM3, and the drains are held at their
* precharge level, where the strobe finds them. The latch is dynamic, so this is a small-signal estimate at
* one instant: the drain sources are the measurement, not a stand-in for the latch, and the falling drains,
* the regeneration and the cross-coupled devices' own noise are left out.

* .noise fails under KLU, which the sign-off header selects, so this deck goes back to Sparse.
.option sparse

vdd vdd 0 {vdd}

* strobe high, tail on
xtail tail vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* input pair, the noise referred to INP
vinp inp 0 dc {gate} ac 1
vinn inn 0 {gate}
xinp dp inp tail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.345 nrs=0.345
xinn dn inn tail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.345 nrs=0.345

* drain currents read as voltages, 1 V per mA
vdp dp_src 0 {drain}
vsensep dp_src dp 0
hp outp 0 vsensep 1k
vdn dn_src 0 {drain}
vsensen dn_src dn 0
hn outn 0 vsensen 1k

* the cross-coupled pfet of the latch (XM6), whose threshold ends the integration
xpfet pfet_drain 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
vpfet pfet_drain 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pair_current = abs(i(vsensep))
let vth_pfet = abs(@m.xpfet.msky130_fd_pr__pfet_01v8[vth])
let gm_pair = @m.xinp.msky130_fd_pr__nfet_01v8[gm]
echo "pair_current = $&pair_current"
echo "vth_pfet = $&vth_pfet"
echo "gm_pair = $&gm_pair"

noise v(outp,outn) vinp dec 20 1k 100g
setplot noise1
wrdata latch_noise.txt inoise_spectrum
rusage time
.endc

.end
