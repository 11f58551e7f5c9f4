wakeamp gain of the whole drawn macro referred to the loop EMF
.include cells/wakeamp.spice
.include benches/fixture.spice

* Feed the supply, and EN high in DC but rising at 5 us in the seeding transient
xsupply vdd bench_supply level={vdd}
venable en_source 0 dc {vdd} pwl(0 0 5u 0 5.01u {vdd})
renable en_source en 1k

* Hold the macro one level down, as the other benches hold the drawn blocks
.subckt bench_macro vdd en inp inn outp outn
xdut vdd 0 en inp inn outp outn wakeamp
.ends bench_macro
xbench vdd en inp inn outp outn bench_macro

* Connect the dummy loop and the calibration injection
rloop inp loop_middle 1
lloop loop_middle inn 1m
xcalibration inp inn cal_p cal_n bench_calibration
vcal cal_p cal_n dc 0 ac 1

* Load the outputs as the modulator does
xload outp outn bench_load

* Seed the operating point from a first solution
.include benches/guess_macro.spice

.control
set num_threads=1
op
let offset_mv = 1000*(v(outp) - v(outn))
print offset_mv

* Refer the output to the EMF, Vcal w La / Rcal
ac dec 10 1e3 100e3
let emf = 2*pi*frequency*1e-3/10e3
let gain = (v(outp) - v(outn))/emf
let gain_db = db(gain)
meas ac gain_10k_db find gain_db at=10e3
.endc
.end
