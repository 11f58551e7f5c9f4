wakeamp start-up from a supply ramp with EN high
.include cells/wakeamp.spice
.include benches/fixture.spice

* Ramp the supply over 20 us through 0.5 ohm, EN tied high through 1 kohm
vsource source 0 pwl(0 0 20u {vdd})
rsource source vdd 0.5
renable source en 1k

* Add the dummy loop and the modulator loads
xdut vdd 0 en inp inn outp outn wakeamp
rloop inp loop_middle 1
lloop loop_middle inn 1m
xload outp outn bench_load

.control
set num_threads=1
tran 1u 600u 0 1u
let supply_current = -i(vsource)
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply_current
.endc
.end
