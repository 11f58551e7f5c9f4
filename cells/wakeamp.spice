* wakeamp top level

* Take the blocks, which the layout check of the drawn macro needs
.include wa_core.spice
.include wa_ota.spice
.include wa_bias.spice

* Top level with its two loops opened at ports, for the stability benches
.subckt wakeamp_open vdd vss en inp inn outp outn drive_p drive_n ea_out pgate

* Place the bias, the core and the second stage
xbias vdd vss en enable disable ib_ea ib_ota wa_bias
xcore vdd vss inp inn cp cn ib_ea enable disable ea_out pgate wa_core
xota vdd vss sum_p sum_n drive_p drive_n outp outn cp cn ib_ota enable disable wa_ota

* Add the input resistors R1, rsil like RL so that R2/(R1 + RL) holds
xinput_p cp sum_n vss rsil w=2u l=142.3u
xinput_n cn sum_p vss rsil w=2u l=142.3u

* Add the feedback resistors R2, a stage gain of 6.8 for 40 dB with the core
* The length centres the typical gain on 40.0 dB, and it follows the OTA's DC loop gain,
* whose error of a few hundredths of a dB moves with the output stage's current.
xfeedback_p outp sum_n vss rsil w=2u l=1944.5u
xfeedback_n outn sum_p vss rsil w=2u l=1944.5u
.ends wakeamp_open

.subckt wakeamp vdd vss en inp inn outp outn
xopen vdd vss en inp inn outp outn outp outn pgate pgate wakeamp_open
.ends wakeamp
