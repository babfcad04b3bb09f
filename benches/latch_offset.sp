* tyrwin_latch input offset, one mismatch sample

.param vcm={vdd-0.75}
.param vd=0
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* one clock edge at 2 ns through 50 Ohm, PD low through 50 Ohm
* Q is read after STB falls, from the SR latch.
vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 9.9n 40n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50
xclkgen clk pd phi phib stb cke pdb vdrv vss tyrwin_clkgen

* latch column wires; PHI and PHIB share no stage with STB
CWSTB stb 0 45f
CWPDB pdb 0 60f
ctails pdb 0 80f
CWPHI phi 0 8f
CWPHIB phib 0 8f
ccke cke 0 40f

ep srcp 0 vol='vcm + vd/2'
en srcn 0 vol='vcm - vd/2'
rsp srcp inp 10k
rsn srcn inn 10k
cop inp 0 10f
con inn 0 10f

xdut inp inn stb pdb q vdd vss tyrwin_latch

* encoder input buffer and wire, the buffer carrying the encoder's largest buffer load
CWQ q 0 6f
xload q vss vss vdrv vdrv qbuf sky130_fd_sc_hd__buf_2
cbuf qbuf 0 12f

* the other fourteen latches on STB
.include latch_others.inc

.control
set num_threads=1
save v(q)

* binary search over +-64 mV, nine strobes, to 0.25 mV
let low = -64e-3
let high = 64e-3
let step = 0
while step < 9
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 20p 14.5n
  meas tran qfinal find v(q) at=14.4n
  if qfinal > $&half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1e3
print offset_mv
rusage time
.endc

.end
