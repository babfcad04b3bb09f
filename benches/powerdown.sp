* TYRWIN power-down: PD high, clock running, VDD current over the last 5 of 10 cycles

.include converter.inc

vpd pd_src 0 {vdd}
vin vin_src 0 0.9

* a transient from CLK low, never an operating point, so every latch starts defined
.control
save i(vdd)
tran 0.1n 210n
meas tran idd_a avg i(vdd) from=110n to=210n
let idd_ua = -1e6 * idd_a
echo "idd_ua = $&idd_ua"
rusage time
.endc

.end
