* TYRWIN power: the 6.5 MHz sine at 50 MS/s, averaged over cycles 11 to 40

.include converter.inc

vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vin vin_src 0 sin(0.9 0.128 6.5meg)

.control
save v(vdd) v(refh_src) v(refl_src) i(vdd) i(vrefh) i(vrefl)
tran 0.1n 810n
meas tran vdd_v avg v(vdd) from=210n to=810n
meas tran vdd_a avg i(vdd) from=210n to=810n
meas tran refh_v avg v(refh_src) from=210n to=810n
meas tran refh_a avg i(vrefh) from=210n to=810n
meas tran refl_v avg v(refl_src) from=210n to=810n
meas tran refl_a avg i(vrefl) from=210n to=810n
echo "vdd $&vdd_v $&vdd_a" > supplies.txt
echo "refh $&refh_v $&refh_a" >> supplies.txt
echo "refl $&refl_v $&refl_a" >> supplies.txt
rusage time
.endc

.end
