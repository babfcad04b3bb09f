* tyrwin_latch decision time and energy

.param vcm={vdd-0.75}
.param step=1m
.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* clock through 50 Ohm, rising at 2 ns and every 20 ns after, PD low through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 9.9n 20n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50

* The clock generator, the other latches and every load run from vdrv, so that vdd carries the latch
* under test alone.
xclkgen clk pd phi phib stb cke pdb vdrv vss tyrwin_clkgen

* STB and PDB run the latch column. PHI and PHIB share no stage with STB, so they carry their wires only.
CWSTB stb 0 45f
CWPDB pdb 0 60f
ctails pdb 0 80f
CWPHI phi 0 8f
CWPHIB phib 0 8f
ccke cke 0 40f

* +1 mV, -1 mV, +1 mV, -1 mV, changed while STB is low
vdiff diff 0 pwl(0 {step} 20.5n {step} 20.6n {-step} 40.5n {-step} 40.6n {step} 60.5n {step} 60.6n {-step})
ep srcp 0 vol='vcm + v(diff)/2'
en srcn 0 vol='vcm - v(diff)/2'

* array output impedance
rsp srcp inp 10k
rsn srcn inn 10k
cop inp 0 10f
con inn 0 10f

xdut inp inn stb pdb q vdd vss tyrwin_latch

* encoder input buffer and wire
* The buffer's output carries the largest buffer load of the encoder, 10.5 fF of gate pins (T5), and its wire.
CWQ q 0 6f
xload q vss vss vdrv vdrv qbuf sky130_fd_sc_hd__buf_2
cbuf qbuf 0 12f

* the other fourteen latches on STB
.include latch_others.inc

.control
set num_threads=1
save v(stb) v(q) i(vdd)
tran 5p 80n

* third strobe: Q rises for +1 mV
meas tran tstb when v(stb)=$&half rise=3
meas tran tq when v(q)=$&half rise=1 from=40n
let decision_ns = (tq - tstb) * 1e9
print decision_ns

* fourth strobe: Q falls for -1 mV
meas tran tstb4 when v(stb)=$&half rise=4
meas tran tq4 when v(q)=$&half fall=1 from=60n
let decision_fall_ns = (tq4 - tstb4) * 1e9
print decision_fall_ns
meas tran qfinal find v(q) at=79n
let q_low_mv = qfinal * 1e3
print q_low_mv

* one cycle with Q rising, one with Q falling
meas tran charge_rise integ i(vdd) from=40n to=60n
meas tran charge_fall integ i(vdd) from=60n to=80n
let energy_fj = -charge_rise * $&supply * 1e15
let energy_fall_fj = -charge_fall * $&supply * 1e15
print energy_fj
print energy_fall_fj
rusage time
.endc

.end
