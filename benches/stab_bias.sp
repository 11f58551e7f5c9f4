wakeamp auto-bias loop gain by Tian's probe
.include cells/wakeamp.spice
.include benches/fixture.spice

* Feed the supply, and EN high in DC but rising at 5 us in the seeding transient
xsupply vdd bench_supply level={vdd}
venable en_source 0 dc {vdd} pwl(0 0 5u 0 5.01u {vdd})
renable en_source en 1k

* Open the loop between the error amplifier and the replica sources
xdut vdd 0 en inp inn outp outn outp outn ea_out pgate wakeamp_open
vprobe ea_out pgate dc 0 ac 1
iprobe 0 ea_out dc 0 ac 0

* Add the dummy loop and the modulator loads
rloop inp loop_middle 1
lloop loop_middle inn 1m
xload outp outn bench_load


* Seed the operating point from a first solution
.include benches/guess_open.spice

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
wrdata stab_bias.dat A B tian_c D
.endc
.end
