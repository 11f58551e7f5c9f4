wakeamp third harmonic against output amplitude
.include cells/wakeamp.spice
.include benches/fixture.spice

* Set the EMF, about 100 mV peak output for each 1 mV
.param emf_peak=1m
.param enable_start=0

* Feed the supply, and EN high in the measured run but rising at 5 us in the seeding transient
xsupply vdd bench_supply level={vdd}
venable en_source 0 dc {vdd} pwl(0 {enable_start*vdd} 5u {enable_start*vdd} 5.01u {vdd})
renable en_source en 1k

* Connect the dummy loop and the calibration injection
xdut vdd 0 en inp inn outp outn wakeamp
rloop inp loop_middle 1
lloop loop_middle inn 1m
xcalibration inp inn cal_p cal_n bench_calibration

* Drive the EMF, Vcal = EMF Rcal / (w La), starting from -cos
* The EMF is (La/Rcal) dVcal/dt with no 1 ms term, because Rcal Ccal equals La/Ra.
* Starting Vcal at its negative peak leaves Ccal charged by the operating point,
* so the EMF rises from zero as a sine, with no step and no slow decay to wait for.
* ngspice knows no pi in a .param expression, so 2 pi is written out.
vcal cal_p cal_n dc 0 sin(0 {emf_peak*10k/(6.2831853*10k*1m)} 10k 0 0 270)

* Load the outputs as the modulator does
xload outp outn bench_load


* Seed the operating point from a first solution
.include benches/guess_top.spice

.control
set num_threads=1

* Hold EN high from the operating point on
alterparam enable_start=1
reset

* Run past the settling and keep the last cycles
tran 0.05u 500u 0 0.05u
let output = v(outp) - v(outn)
let collector = v(xdut.xopen.cp) - v(xdut.xopen.cn)

* Rebuild the pair's own signal, its collector current times RL
* The collectors also carry the OTA's error, fed back from the summing nodes
* through R1. With R1 equal to RL, the current into RL and R1 gives RL times
* the pair's current as twice the collector less the summing node across R1.
let pair = 2*collector + v(xdut.xopen.sum_p) - v(xdut.xopen.sum_n)
set wr_singlescale
set wr_vecnames
wrdata hd3_output.dat output
wrdata hd3_collector.dat collector
wrdata hd3_pair.dat pair
.endc
.end
