wakeamp model, second stage distortion
.include benches/fixture.spice

* Feed the supply and enable the bias
xsupply vdd bench_supply level={vdd}
venable en_source 0 dc {vdd}
renable en_source en 1k
xbias vdd 0 en enable disable ib_ea ib_ota wa_bias

* Take ib_ea into a copy of the core's diode
xea_diode ib_ea ib_ea 0 0 sg13_lv_nmos w=4u l=2u as=1.4p ad=1.4p ps=8.7u pd=8.7u

* Stand in for the pair's collectors, RL to vdd and a clean 10 kHz collector current
xload_p vdd cp 0 rsil w={load_width} l={load_length}
xload_n vdd cn 0 rsil w={load_width} l={load_length}
icollector_p cp 0 dc {collector_current} sin({collector_current} {signal_current} 10k)
icollector_n cn 0 dc {collector_current} sin({collector_current} {-signal_current} 10k)

* Close the stage with R1 and R2 as the top level does
xinput_p cp sum_n 0 rsil w={input_width} l={input_length}
xinput_n cn sum_p 0 rsil w={input_width} l={input_length}
xfeedback_p outp sum_n 0 rsil w={feedback_width} l={feedback_length}
xfeedback_n outn sum_p 0 rsil w={feedback_width} l={feedback_length}
cwire_sum_p sum_p 0 30f
cwire_sum_n sum_n 0 30f
cwire_out_p outp 0 50f
cwire_out_n outn 0 50f
xota vdd 0 sum_p sum_n outp outn outp outn cp cn ib_ota enable disable wa_ota

* Load the outputs as the modulator does
xmodulator outp outn bench_load

.control
set num_threads=1
echo measure: trusted operating point follows
tran 0.2u 0.6m 0 0.2u
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_stage.dat output
.endc
.end
