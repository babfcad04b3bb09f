* TYRWIN function: sixteen mid-code levels, two conversions each

.include converter.inc

* power-down released before the first clock edge
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* samples 0 to 9 wake the converter at 0.908 V, then codes 0, 15, 1, 14 ... 8, two samples each.
* Each level changes 8 ns after a sampling edge, once every latch has decided and before the next
* track phase, because the sampler's pfet well sits on VIN and couples a step in hold into VH.
vin vin_src 0 pwl(0 0.908
+ 198n 0.908 198.1n 0.780
+ 238n 0.780 238.1n 1.020
+ 278n 1.020 278.1n 0.796
+ 318n 0.796 318.1n 1.004
+ 358n 1.004 358.1n 0.812
+ 398n 0.812 398.1n 0.988
+ 438n 0.988 438.1n 0.828
+ 478n 0.828 478.1n 0.972
+ 518n 0.972 518.1n 0.844
+ 558n 0.844 558.1n 0.956
+ 598n 0.956 598.1n 0.860
+ 638n 0.860 638.1n 0.940
+ 678n 0.940 678.1n 0.876
+ 718n 0.876 718.1n 0.924
+ 758n 0.924 758.1n 0.892
+ 798n 0.892 798.1n 0.908)

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
tran 0.1n 862n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
rusage time
.endc

.end
