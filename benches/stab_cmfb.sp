wakeamp OTA common-mode loop gain by Tian's probe
.include cells/wakeamp.spice
.include benches/fixture.spice

* Feed the supply, and EN high in DC but rising at 5 us in the seeding transient
xsupply vdd bench_supply level={vdd}
venable en_source 0 dc {vdd} pwl(0 0 5u 0 5.01u {vdd})
renable en_source en 1k

* Open both outputs between the OTA and the network, driven in phase
xdut vdd 0 en inp inn outp outn drive_p drive_n pgate pgate wakeamp_open
vprobe_p drive_p outp dc 0 ac 1
vprobe_n drive_n outn dc 0 ac 1
iprobe_p 0 drive_p dc 0 ac 0
iprobe_n 0 drive_n dc 0 ac 0

* Add the dummy loop and the modulator loads
rloop inp loop_middle 1
lloop loop_middle inn 1m
xload outp outn bench_load


* Seed the operating point from a first solution
.include benches/guess_open.spice

.control
set num_threads=1
ac dec 40 100 1g
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
ac dec 40 100 1g

* Take the half circuit of the even mode
let A = ac1.i(vprobe_p)
let B = ac1.v(drive_p)
let tian_c = ac2.i(vprobe_p)
let D = ac2.v(drive_p)
set wr_singlescale
set wr_vecnames
wrdata stab_cmfb.dat A B tian_c D
.endc
.end
