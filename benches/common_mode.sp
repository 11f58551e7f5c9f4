wakeamp output and collector common mode
.include cells/wakeamp.spice
.include benches/fixture.spice

* Feed the supply, and EN high in DC but rising at 5 us in the seeding transient
xsupply vdd bench_supply level={vdd}
venable en_source 0 dc {vdd} pwl(0 0 5u 0 5.01u {vdd})
renable en_source en 1k

* Connect the dummy loop and the calibration network
xdut vdd 0 en inp inn outp outn wakeamp
rloop inp loop_middle 1
lloop loop_middle inn 1m
xcalibration inp inn cal_p cal_n bench_calibration
vcal cal_p cal_n dc 0

* Load the outputs as the modulator does
xload outp outn bench_load


* Seed the operating point from a first solution
.include benches/guess_top.spice

.control
set num_threads=1
op

* Print the common modes and the offsets
let supply_v = v(xsupply.source)
let out_cm_v = (v(outp) + v(outn))/2
let collector_cm_v = (v(xdut.xopen.cp) + v(xdut.xopen.cn))/2
let out_above_collector_mv = 1000*(out_cm_v - collector_cm_v)
let collector_below_vdd_mv = 1000*(v(vdd) - collector_cm_v)
let offset_mv = 1000*(v(outp) - v(outn))
let collector_offset_mv = 1000*(v(xdut.xopen.cp) - v(xdut.xopen.cn))
print supply_v out_cm_v collector_cm_v out_above_collector_mv collector_below_vdd_mv
print offset_mv collector_offset_mv
.endc
.end
