* TYRWIN overrange: each input outside the window followed by conversions at both ends and the middle of it

.include converter_cosim.inc

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* Samples 0 to 9 wake the converter at 0.908 V. From sample 10 on, each input outside the window, growing
* towards both supplies and 0.4 V beyond them, is taken three times, and each time the next sample is a
* mid-code level: 0.796 V (code 1), 0.908 V (code 8) or 1.004 V (code 14). The end levels sit one code in
* from the window's ends, so that an error of one code either way shows. Levels change 8 ns after an edge.
vin vin_src 0 pwl(0 0.908
+ 198n 0.908 198.1n 1.2
+ 218n 1.2 218.1n 0.796
+ 238n 0.796 238.1n 1.2
+ 258n 1.2 258.1n 0.908
+ 278n 0.908 278.1n 1.2
+ 298n 1.2 298.1n 1.004
+ 318n 1.004 318.1n 0.5
+ 338n 0.5 338.1n 0.796
+ 358n 0.796 358.1n 0.5
+ 378n 0.5 378.1n 0.908
+ 398n 0.908 398.1n 0.5
+ 418n 0.5 418.1n 1.004
+ 438n 1.004 438.1n 1.5
+ 458n 1.5 458.1n 0.796
+ 478n 0.796 478.1n 1.5
+ 498n 1.5 498.1n 0.908
+ 518n 0.908 518.1n 1.5
+ 538n 1.5 538.1n 1.004
+ 558n 1.004 558.1n 0.2
+ 578n 0.2 578.1n 0.796
+ 598n 0.796 598.1n 0.2
+ 618n 0.2 618.1n 0.908
+ 638n 0.908 638.1n 0.2
+ 658n 0.2 658.1n 1.004
+ 678n 1.004 678.1n {vdd}
+ 698n {vdd} 698.1n 0.796
+ 718n 0.796 718.1n {vdd}
+ 738n {vdd} 738.1n 0.908
+ 758n 0.908 758.1n {vdd}
+ 778n {vdd} 778.1n 1.004
+ 798n 1.004 798.1n 0.0
+ 818n 0.0 818.1n 0.796
+ 838n 0.796 838.1n 0.0
+ 858n 0.0 858.1n 0.908
+ 878n 0.908 878.1n 0.0
+ 898n 0.0 898.1n 1.004
+ 918n 1.004 918.1n {vdd+0.2}
+ 938n {vdd+0.2} 938.1n 0.796
+ 958n 0.796 958.1n {vdd+0.2}
+ 978n {vdd+0.2} 978.1n 0.908
+ 998n 0.908 998.1n {vdd+0.2}
+ 1018n {vdd+0.2} 1018.1n 1.004
+ 1038n 1.004 1038.1n -0.2
+ 1058n -0.2 1058.1n 0.796
+ 1078n 0.796 1078.1n -0.2
+ 1098n -0.2 1098.1n 0.908
+ 1118n 0.908 1118.1n -0.2
+ 1138n -0.2 1138.1n 1.004
+ 1158n 1.004 1158.1n {vdd+0.4}
+ 1178n {vdd+0.4} 1178.1n 0.796
+ 1198n 0.796 1198.1n {vdd+0.4}
+ 1218n {vdd+0.4} 1218.1n 0.908
+ 1238n 0.908 1238.1n {vdd+0.4}
+ 1258n {vdd+0.4} 1258.1n 1.004
+ 1278n 1.004 1278.1n -0.4
+ 1298n -0.4 1298.1n 0.796
+ 1318n 0.796 1318.1n -0.4
+ 1338n -0.4 1338.1n 0.908
+ 1358n 0.908 1358.1n -0.4
+ 1378n -0.4 1378.1n 1.004)

* VIN is also the n-well of the sampler's pfets
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(vin) v(xdut.vh) v(xdut.vbn) v(xdut.phi) v(xdut.phib)
+ v(xdut.stb) v(xdut.o01p) v(xdut.o01n) v(xdut.o08p) v(xdut.o08n) v(xdut.o14p) v(xdut.o14n) v(q01) v(q08) v(q14)
tran 0.1n 1422n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
wrdata inner.txt v(clk) v(vin) v(xdut.vh) v(xdut.vbn) v(xdut.phi) v(xdut.phib) v(xdut.stb) v(xdut.o01p)
+ v(xdut.o01n) v(xdut.o08p) v(xdut.o08n) v(xdut.o14p) v(xdut.o14n) v(q01) v(q08) v(q14)
rusage time
.endc

.end
