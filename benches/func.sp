* TYRWIN function: sixteen mid-code levels, two conversions each

.include converter.inc

* power-down released before the first clock edge
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* samples 0 to 9 wake the converter at 0.908 V, then codes 0, 15, 1, 14 ... 8, two samples each;
* each level changes 1 ns after a sampling edge, so it is flat through the next track phase
vin vin_src 0 pwl(0 0.908
+ 191n 0.908 191.1n 0.780
+ 231n 0.780 231.1n 1.020
+ 271n 1.020 271.1n 0.796
+ 311n 0.796 311.1n 1.004
+ 351n 1.004 351.1n 0.812
+ 391n 0.812 391.1n 0.988
+ 431n 0.988 431.1n 0.828
+ 471n 0.828 471.1n 0.972
+ 511n 0.972 511.1n 0.844
+ 551n 0.844 551.1n 0.956
+ 591n 0.956 591.1n 0.860
+ 631n 0.860 631.1n 0.940
+ 671n 0.940 671.1n 0.876
+ 711n 0.876 711.1n 0.924
+ 751n 0.924 751.1n 0.892
+ 791n 0.892 791.1n 0.908)

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
tran 0.1n 862n
wrdata codes.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vin_src) v(ready)
rusage time
.endc

.end
