* tyrwin_latch input offset, one mismatch sample

.param vcm={vdd-0.45}
.param vd=0
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* one strobe at 10 ns
vstbb stbb 0 pulse({vdd} 0 10n 100p 100p 9.9n 40n)
xdrv stbb vss vss vdrv vdrv stb sky130_fd_sc_hd__inv_2
CWSTB stb 0 3f
vpdb pdb 0 pwl(0 0 1n 0 1.1n {vdd})

ep srcp 0 vol='vcm + vd/2'
en srcn 0 vol='vcm - vd/2'
rsp srcp inp 10k
rsn srcn inn 10k
cop inp 0 10f
con inn 0 10f

xdut inp inn stb pdb q vdd vss tyrwin_latch
CWQ q 0 6f
xload q vss vss vdrv vdrv qload sky130_fd_sc_hd__inv_1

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
  tran 20p 19.5n
  meas tran qfinal find v(q) at=19.4n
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
