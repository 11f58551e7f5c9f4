wakeamp model, start of the bias and the second stage from EN
.include benches/fixture.spice

* Feed the supply, EN rising at 5 us through 1 kohm
xsupply vdd bench_supply level={vdd}
venable en_source 0 pulse(0 {vdd} 5u 10n 10n 1 2)
renable en_source en 1k
xbias vdd 0 en enable disable ib_ea bias_ota wa_bias

* Take ib_ea into a copy of the core's diode, through a meter
vmeter_ea ib_ea ea_diode dc 0
xea_diode ea_diode ea_diode 0 0 sg13_lv_nmos w=4u l=2u as=1.4p ad=1.4p ps=8.7u pd=8.7u

* Pass ib_ota to the OTA through a meter
vmeter_ota bias_ota ib_ota dc 0

* Stand in for the running core, RL to vdd and the collector current
xload_p vdd cp 0 rsil w={load_width} l={load_length}
xload_n vdd cn 0 rsil w={load_width} l={load_length}
icollector_p cp 0 dc {collector_current}
icollector_n cn 0 dc {collector_current}

* Close the stage with R1 and R2 as the top level does
xinput_p cp sum_n 0 rsil w={input_width} l={input_length}
xinput_n cn sum_p 0 rsil w={input_width} l={input_length}
xfeedback_p outp sum_n 0 rsil w={feedback_width} l={feedback_length}
xfeedback_n outn sum_p 0 rsil w={feedback_width} l={feedback_length}
cwire_sum_p sum_p 0 30f
cwire_sum_n sum_n 0 30f
xota vdd 0 sum_p sum_n outp outn outp outn cp cn ib_ota enable disable wa_ota

* Load the outputs as the modulator does
xmodulator outp outn bench_load

.control
set num_threads=1
echo measure: trusted operating point follows
tran 10n 60u 0 10n
let ib_ea_ua = 1e6*i(vmeter_ea)
let ib_ota_ua = 1e6*i(vmeter_ota)
let output_common = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata model_start.dat ib_ea_ua ib_ota_ua output_common
.endc
.end
