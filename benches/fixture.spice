* wakeamp bench fixture

* Feed the supply through 0.5 ohm of package and wiring
.subckt bench_supply vdd level=1.2
vsource source 0 {level}
rsource source vdd 0.5
.ends bench_supply

* Stand in for the modulator's sampling input, 1 kohm into 2 pF
.subckt bench_load outp outn
rload_p outp sample_p 1k
cload_p sample_p 0 2p
rload_n outn sample_n 1k
cload_n sample_n 0 2p
.ends bench_load

* Inject through Rcal and Ccal = La/(Ra Rcal), from a source that floats across the loop
.subckt bench_calibration inp inn drive_p drive_n
rcal inp drive_p 10k
ccal drive_n inn 100n
.ends bench_calibration
