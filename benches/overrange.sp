* TYRWIN overrange: each input outside the window followed by a conversion inside it

.include converter_cosim.inc

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* samples 0 to 9 wake the converter at 0.908 V. From sample 10 on, pairs of an input outside the window
* and a mid-code input at the far end of it (0.796 V after a high input, 1.004 V after a low one), the
* outside inputs growing towards both supplies and 0.4 V beyond them. Levels change 8 ns after an edge.
vin vin_src 0 pwl(0 0.908
+ 198n 0.908 198.1n 1.2
+ 218n 1.2 218.1n 0.796
+ 238n 0.796 238.1n 0.5
+ 258n 0.5 258.1n 1.004
+ 278n 1.004 278.1n 1.5
+ 298n 1.5 298.1n 0.796
+ 318n 0.796 318.1n 0.2
+ 338n 0.2 338.1n 1.004
+ 358n 1.004 358.1n {vdd}
+ 378n {vdd} 378.1n 0.796
+ 398n 0.796 398.1n 0.0
+ 418n 0.0 418.1n 1.004
+ 438n 1.004 438.1n {vdd+0.2}
+ 458n {vdd+0.2} 458.1n 0.796
+ 478n 0.796 478.1n -0.2
+ 498n -0.2 498.1n 1.004
+ 518n 1.004 518.1n {vdd+0.4}
+ 538n {vdd+0.4} 538.1n 0.796
+ 558n 0.796 558.1n -0.4
+ 578n -0.4 578.1n 1.004)

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
tran 0.1n 622n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
rusage time
.endc

.end
