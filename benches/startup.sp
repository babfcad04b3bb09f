TYRWIN bias start-up with the eight preamplifier tails on VBN

.param tpd=50n
.param tramp=100n
.csparam tpd={tpd}
.csparam tramp_end={tramp+1u}
.csparam half={vdd/2}

* PD release at tpd, PD through 50 Ohm with 100 ps edges
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} {tpd-50p} {vdd} {tpd+50p} 0)
rpd pd_src pd 50
xbias pd vbn vdd 0 tyrwin_bias
cwvbn vbn 0 40f

* the eight tails, drains held at 0.2 V
vtail tail 0 0.2
xt1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xt2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xt3 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xt4 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xt5 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xt6 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xt7 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xt8 tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806

* supply ramp from 0 to full in 1 us with PD low, on a second copy
vddr vddr 0 pwl(0 0 {tramp} 0 {tramp+1u} {vdd})
xbiasr 0 vbnr vddr 0 tyrwin_bias
cwvbnr vbnr 0 40f
vtailr tailr 0 0.2
xr1 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xr2 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xr3 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xr4 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xr5 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xr6 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xr7 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806
xr8 tailr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00806 nrs=0.00806

* release margin: a third copy whose X is held at 0.2 V once it has started, where MNX is saturated and
* MNST is off, so MPW and MNX are read at the level where the start-up must let go
vddm vddm 0 {vdd}
xbiasm pd vbnm vddm 0 tyrwin_bias
cwvbnm vbnm 0 40f
vhold hold 0 0.2
vclose close 0 pwl(0 0 1.2u 0 1.21u 1)
shold xbiasm.x hold close 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
save v(pd) v(vbn) v(vbnr) i(vdd) i(vtail) i(vtailr)
save @m.xbiasm.xmpw.msky130_fd_pr__pfet_01v8[id] @m.xbiasm.xmnx.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20p 1.6u 0 100p

* summed tail current and its 2 % band, last sample outside the band
let itail = -i(vtail)
let itailr = -i(vtailr)
let final = itail[length(itail) - 1]
let finalr = itailr[length(itailr) - 1]
let outside = abs(itail - final) gt 0.02 * final
let last_out = vecmax(time * outside)

* the ramp copy against the release copy's final current, so a copy that ends elsewhere stays outside
let outsider = abs(itailr - final) gt 0.02 * final
let last_outr = vecmax(time * outsider)

meas tran t_release when v(pd)=$&half fall=1
meas tran idd_off avg i(vdd) from=10n to=40n

let settle_ns = (last_out - t_release) * 1e9
let settle_ramp_ns = (last_outr - $&tramp_end) * 1e9
* A copy already inside the band when VDD reaches its final value has settled with the supply. It reads 0,
* because a negative time would fail the row's lone max.
if settle_ramp_ns lt 0
  let settle_ramp_ns = 0
end
let ramp_ratio = finalr / final
let i_tail_ua = final / 8 * 1e6
let idd_bias_ua = -i(vdd)[length(itail) - 1] * 1e6
let idd_pd_ua = -idd_off * 1e6
let i_tail_ramp_ua = finalr / 8 * 1e6

* pull-up of MPW against MNX at the end of the held copy's run
let impw = @m.xbiasm.xmpw.msky130_fd_pr__pfet_01v8[id]
let imnx = @m.xbiasm.xmnx.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = abs(impw[length(impw) - 1]) / imnx[length(imnx) - 1]

echo settle_ns = $&settle_ns
echo settle_ramp_ns = $&settle_ramp_ns
echo ramp_ratio = $&ramp_ratio
echo margin = $&margin
echo i_tail_ua = $&i_tail_ua
echo idd_bias_ua = $&idd_bias_ua
echo idd_pd_ua = $&idd_pd_ua
echo i_tail_ramp_ua = $&i_tail_ramp_ua
rusage time
.endc

.end
