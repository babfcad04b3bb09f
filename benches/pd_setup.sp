* TYRWIN PD setup: power-down released at several times around a clock edge, 0.908 V held

.include converter.inc

* Eleven releases, the first from power-up and each later one after a PD pulse of 38 to 53 ns. Each release
* lies the given time before (-) or after (+) an edge: -0.2 ns from power-up, then -10, -5, -3, -2, -1, -0.5,
* -0.2, +0.2, +1 and +5 ns. PD rises again 12 ns after the twelfth edge that follows the release.
vpd pd_src 0 pwl(0 {vdd}
+ {tedge+6*tclk-0.2n-50p} {vdd} {tedge+6*tclk-0.2n+50p} 0
+ {tedge+17*tclk+12n} 0 {tedge+17*tclk+12n+100p} {vdd}
+ {tedge+20*tclk-10n-50p} {vdd} {tedge+20*tclk-10n+50p} 0
+ {tedge+31*tclk+12n} 0 {tedge+31*tclk+12n+100p} {vdd}
+ {tedge+34*tclk-5n-50p} {vdd} {tedge+34*tclk-5n+50p} 0
+ {tedge+45*tclk+12n} 0 {tedge+45*tclk+12n+100p} {vdd}
+ {tedge+48*tclk-3n-50p} {vdd} {tedge+48*tclk-3n+50p} 0
+ {tedge+59*tclk+12n} 0 {tedge+59*tclk+12n+100p} {vdd}
+ {tedge+62*tclk-2n-50p} {vdd} {tedge+62*tclk-2n+50p} 0
+ {tedge+73*tclk+12n} 0 {tedge+73*tclk+12n+100p} {vdd}
+ {tedge+76*tclk-1n-50p} {vdd} {tedge+76*tclk-1n+50p} 0
+ {tedge+87*tclk+12n} 0 {tedge+87*tclk+12n+100p} {vdd}
+ {tedge+90*tclk-0.5n-50p} {vdd} {tedge+90*tclk-0.5n+50p} 0
+ {tedge+101*tclk+12n} 0 {tedge+101*tclk+12n+100p} {vdd}
+ {tedge+104*tclk-0.2n-50p} {vdd} {tedge+104*tclk-0.2n+50p} 0
+ {tedge+115*tclk+12n} 0 {tedge+115*tclk+12n+100p} {vdd}
+ {tedge+118*tclk+0.2n-50p} {vdd} {tedge+118*tclk+0.2n+50p} 0
+ {tedge+130*tclk+12n} 0 {tedge+130*tclk+12n+100p} {vdd}
+ {tedge+133*tclk+1n-50p} {vdd} {tedge+133*tclk+1n+50p} 0
+ {tedge+145*tclk+12n} 0 {tedge+145*tclk+12n+100p} {vdd}
+ {tedge+148*tclk+5n-50p} {vdd} {tedge+148*tclk+5n+50p} 0
+ {tedge+160*tclk+12n} 0 {tedge+160*tclk+12n+100p} {vdd})
vin vin_src 0 0.908

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(pd) v(xdut.cke)
tran 0.1n 3223n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready) v(pd) v(xdut.cke)
rusage time
.endc

.end
