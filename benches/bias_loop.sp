TYRWIN bias mirror loop gain with the eight preamplifier tails on VBN

vdd vdd 0 {vdd}
vpd pd 0 0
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

* Test currents into both ends of RG, the resistor between the mirror diode (P) and the mirror gates (PG).
* Two runs give the 2 x 2 impedance matrix at P and PG. Removing RG's own admittance, taken from an equal
* resistor below, leaves the circuit with the loop open at the gates, and we drive PG and read P.
iinjp 0 xbias.p dc 0 ac 1
iinjg 0 xbias.pg dc 0 ac 0

* copy of RG at the same bias, pins in the same order
vfixg fixg 0 dc 1.1 ac 1
vfixp fixp 0 dc 1.1 ac 0
xrfix fixg fixp 0 sky130_fd_pr__res_high_po_0p69 L=2 mult=1

.control
save v(xbias.p) v(xbias.pg) v(xbias.n1) i(vfixg) i(vfixp) i(vtail)
op
let vp_op = v(xbias.p)
let i_tail_op_ua = -i(vtail) / 8 * 1e6
echo i_tail_op_ua = $&i_tail_op_ua
alter vfixg dc = $&vp_op
alter vfixp dc = $&vp_op

* current into P
alter iinjp acmag = 1
alter iinjg acmag = 0
alter vfixg acmag = 0
alter vfixp acmag = 1
ac dec 20 1k 10g
let zpp = v(xbias.p)
let zgp = v(xbias.pg)
let rpp = -i(vfixp)
let rgp = -i(vfixg)

* current into PG
alter iinjp acmag = 0
alter iinjg acmag = 1
alter vfixg acmag = 1
alter vfixp acmag = 0
ac dec 20 1k 10g
let zpg = v(xbias.p)
let zgg = v(xbias.pg)
let rpg = -i(vfixp)
let rgg = -i(vfixg)

* open-loop admittances and the loop gain from PG to P
let det = ac1.zpp * zgg - zpg * ac1.zgp
let ypp = zgg / det - ac1.rpp
let ypg = -zpg / det - rpg
let loop = -ypg / ypp
let loop_db = db(loop)
let peak_gain_db = vecmax(loop_db)
let dc_gain_db = loop_db[0]
let at_peak = loop_db ge (peak_gain_db - 1e-9)
let f_peak_mhz = vecmax(real(frequency) * at_peak) / 1e6

echo peak_gain_db = $&peak_gain_db
echo dc_gain_db = $&dc_gain_db
echo f_peak_mhz = $&f_peak_mhz
rusage time
.endc

.end
