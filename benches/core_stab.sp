wa_core auto-bias loop gain by Tian's probe
.include cells/wa_core.spice
.include benches/fixture.spice

* Feed the supply
xsupply vdd bench_supply level={vdd}

* Drive enable and disable as wa_bias's buffers do, through 1 kohm with 10 ns edges
* Both are in their enabled state in DC, and switch at 5 us in the seeding transient.
venable enable_source 0 dc {vdd} pwl(0 0 5u 0 5.01u {vdd})
renable enable_source enable 1k
vdisable disable_source 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rdisable disable_source disable 1k

* Source ib_ea as wa_bias's PMOS mirror does, 5 uA with 10 Mohm and 20 fF
ibias vdd ib_ea dc 5u pwl(0 0 5u 0 5.01u 5u)
rbias vdd ib_ea 10meg
cbias ib_ea 0 20f

* Hold wa_core one level down, so that its devices keep their own names
* The sign-off rewrites every name below a drawn cell placed as xdut into a flat net name, and the
* thermal node of an npn13G2 (xdut.x82.t) would then lose its seed.
.subckt bench_core vdd vss inp inn cp cn ib_ea enable disable ea_out pgate
xcore vdd vss inp inn cp cn ib_ea enable disable ea_out pgate wa_core
.ends bench_core

* Open the loop between the error amplifier and the replica sources
xdut vdd 0 inp inn cp cn ib_ea enable disable ea_out pgate bench_core
vprobe ea_out pgate dc 0 ac 1
iprobe 0 ea_out dc 0 ac 0

* Add the dummy loop
rloop inp loop_middle 1
lloop loop_middle inn 1m

* Load the collectors with R1 into the OTA's summing nodes and R2 to its outputs
xinput_p cp sum_n 0 rsil w=2u l=142.3u
xinput_n cn sum_p 0 rsil w=2u l=142.3u
xfeedback_p output_cm sum_n 0 rsil w=2u l=1944.5u
xfeedback_n output_cm sum_p 0 rsil w=2u l=1944.5u

* Stand in for the OTA's input pair, 3000/4 um a side at 50 uA from a shared tail
xpair_p fold sum_p tail 0 sg13_lv_nmos w=3000u l=4u ng=120 as=585p ad=570p ps=3145.6u pd=3045.6u
xpair_n fold sum_n tail 0 sg13_lv_nmos w=3000u l=4u ng=120 as=585p ad=570p ps=3145.6u pd=3045.6u
itail tail 0 100u
vfold fold 0 dc {vdd - 0.3}

* Hold the OTA's outputs at the collector common mode, as its common-mode loop does
rsense_p cp output_cm 1meg
rsense_n cn output_cm 1meg
coutput output_cm 0 50p

* Seed the operating point from a first solution
.include benches/guess_core.spice

.control
set num_threads=1
ac dec 40 10 1g
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 40 10 1g
let A = ac1.i(vprobe)
let B = ac1.v(ea_out)
let tian_c = ac2.i(vprobe)
let D = ac2.v(ea_out)
set wr_singlescale
set wr_vecnames
wrdata core_stab.dat A B tian_c D
.endc
.end
