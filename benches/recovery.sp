* TYRWIN recovery: a level inside the window after an input at or beyond the window's far side

.include converter_cosim.inc

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* Five cases, each a far level from 2 ns after the edge two cycles ahead and a level inside the window from
* SETUP before its sampling edge: 0.2 V to 0.908 V, 0 V to 0.892 V, VDD to 0.908 V, VDD to 0.796 V and
* 0 V to 1.004 V. Each window level is 8 mV from its nearest transition. The cases run at 7 ns of setup on
* edges 7 to 19 and at 5 ns on edges 22 to 34.
.param s1=7n s2=5n
.param t0={tedge+2n}
vin vin_src 0 pwl(0 0.908
+ {t0+5*tclk} 0.908 {t0+5*tclk+0.1n} 0.2 {tedge+7*tclk-s1} 0.2 {tedge+7*tclk-s1+0.1n} 0.908
+ {t0+8*tclk} 0.908 {t0+8*tclk+0.1n} 0 {tedge+10*tclk-s1} 0 {tedge+10*tclk-s1+0.1n} 0.892
+ {t0+11*tclk} 0.892 {t0+11*tclk+0.1n} {vdd} {tedge+13*tclk-s1} {vdd} {tedge+13*tclk-s1+0.1n} 0.908
+ {t0+14*tclk} 0.908 {t0+14*tclk+0.1n} {vdd} {tedge+16*tclk-s1} {vdd} {tedge+16*tclk-s1+0.1n} 0.796
+ {t0+17*tclk} 0.796 {t0+17*tclk+0.1n} 0 {tedge+19*tclk-s1} 0 {tedge+19*tclk-s1+0.1n} 1.004
+ {t0+20*tclk} 1.004 {t0+20*tclk+0.1n} 0.2 {tedge+22*tclk-s2} 0.2 {tedge+22*tclk-s2+0.1n} 0.908
+ {t0+23*tclk} 0.908 {t0+23*tclk+0.1n} 0 {tedge+25*tclk-s2} 0 {tedge+25*tclk-s2+0.1n} 0.892
+ {t0+26*tclk} 0.892 {t0+26*tclk+0.1n} {vdd} {tedge+28*tclk-s2} {vdd} {tedge+28*tclk-s2+0.1n} 0.908
+ {t0+29*tclk} 0.908 {t0+29*tclk+0.1n} {vdd} {tedge+31*tclk-s2} {vdd} {tedge+31*tclk-s2+0.1n} 0.796
+ {t0+32*tclk} 0.796 {t0+32*tclk+0.1n} 0 {tedge+34*tclk-s2} 0 {tedge+34*tclk-s2+0.1n} 1.004)

.csparam tedge={tedge}
.csparam tclk={tclk}
.csparam stop={tedge+35*tclk}
.csparam tenth={vdd/10}
.csparam half={vdd/2}

.control
set num_threads=1
save v(vin) v(xdut.vh) v(xdut.stb) v(q01) v(q02) v(q07) v(q08) v(q09) v(q14) v(q15)
tran 0.1n $&stop 0 50p

* case tables: sampling edge, window level, the Q that must be high and the Q above it that must be low
let edges = vector(10)
let levels = vector(10)
set highs = ( q08 q07 q08 q01 q14 q08 q07 q08 q01 q14 )
set lows = ( q09 q08 q09 q02 q15 q09 q08 q09 q02 q15 )
let index = 0
foreach level 0.908 0.892 0.908 0.796 1.004 0.908 0.892 0.908 0.796 1.004
  let levels[index] = $level
  let index = index + 1
end
let index = 0
foreach edge 7 10 13 16 19 22 25 28 31 34
  let edges[index] = $edge
  let index = index + 1
end

* VH at the strobe against the level, and the two decisions read 1 ns before the next edge
let right7 = 0
let right5 = 0
let worst7 = 0
let worst5 = 0
let index = 0
foreach case 1 2 3 4 5 6 7 8 9 10
  let tsample = $&tedge + edges[index] * $&tclk
  let tread = tsample + $&tclk - 1n
  meas tran tstrobe$case when v(xdut.stb)=$&tenth rise=1 from=$&tsample
  let tstrobe = tstrobe$case
  meas tran held$case find v(xdut.vh) at=$&tstrobe
  meas tran high$case find v($highs[$case]) at=$&tread
  meas tran low$case find v($lows[$case]) at=$&tread
  let error = (held$case - levels[index]) * 1000
  let right = (high$case gt $&half) and (low$case lt $&half)
  echo "vh_error{$case}_mv = $&error"
  echo "right{$case} = $&right"
  if index lt 5
    let right7 = right7 + right
    if abs(error) gt worst7
      let worst7 = abs(error)
    end
  else
    let right5 = right5 + right
    if abs(error) gt worst5
      let worst5 = abs(error)
    end
  end
  let index = index + 1
end
echo "right_setup7 = $&right7"
echo "right_setup5 = $&right5"
echo "vh_error_setup7_mv = $&worst7"
echo "vh_error_setup5_mv = $&worst5"
rusage time
.endc

.end
