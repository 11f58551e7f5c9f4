* wakeamp preamplifier OTA

.subckt wa_ota vdd vss inp inn outp outn sensep sensen refp refn ib_ota enable disable

* Mirror the bias current
xbias_diode ib_ota ib_ota vss vss sg13_lv_nmos w=4u l=16u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four 1u/16u units at 2.5 uA, long and narrow to cut leakage in power-down
xtop_sink top_gate ib_ota vss vss sg13_lv_nmos w=5u l=16u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ 12.5 uA sets the top sources and slews their 50 pF gate in about 2 us
xcascode_sink cascode_gate ib_ota vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 5 uA through the fold level shift
xsource_sink source_gate ib_ota vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 5 uA reference for the output sources and the common-mode tail
xshift_out sense_out ib_ota vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA through 200 kohm shifts the output sense down 0.5 V
xshift_ref sense_ref ib_ota vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same shift on the reference side so the two cancel

* Set the fold voltage
* The folds sit 0.3 V below vdd. The drop is 5 uA times an rppd resistor, so it holds steady under the constant-gm bias.
xfold_shift vdd fold_target vss rppd w=1u l=231.9u $ 60 kohm, 0.3 V at 5 uA
xcascode_diode cascode_gate cascode_gate fold_target vdd sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ same current density as the cascodes so the folds land on fold_target

* Bias the top sources
xreplica_top replica_fold top_gate vdd vdd sg13_lv_pmos w=48u l=12u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u $ two fingers of the top source, sees the same 0.3 V drop
xreplica_cascode top_gate cascode_gate replica_fold vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u $ cascode density matched at 12.5 uA

* Slave the tail current
* The tail follows the top gate, so the folds never collapse while the top gate slews at enable.
xtail_top tail_fold top_gate vdd vdd sg13_lv_pmos w=48u l=12u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u $ two top fingers give 12.5 uA
xtail_cascode tail_gate cascode_gate tail_fold vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u $ keeps the replica at the fold voltage
xtail_diode tail_gate tail_gate vss vss sg13_lv_nmos w=5u l=16u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ five units take 12.5 uA
xtail tail tail_gate vss vss sg13_lv_nmos w=40u l=16u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u $ 100 uA, W/L of 2.5 keeps the power-down leakage low and Vdsat under the 0.53 V tail

* Build the first stage
xinput_p fold_p inp tail vss sg13_lv_nmos w=3000u l=4u ng=120 as=585p ad=570p ps=3145.6u pd=3045.6u $ 50 uA in weak inversion for gm, 12000 um^2 for 1/f at 10 kHz
xinput_n fold_n inn tail vss sg13_lv_nmos w=3000u l=4u ng=120 as=585p ad=570p ps=3145.6u pd=3045.6u $ 50 uA in weak inversion for gm, 12000 um^2 for 1/f at 10 kHz
xtop_p fold_p top_gate vdd vdd sg13_lv_pmos w=240u l=12u ng=10 as=52.8p ad=45.6p ps=292.4u pd=243.8u $ 62.5 uA, Vdsat 0.25 V fits the 0.3 V drop, L for 1/f
xtop_n fold_n top_gate vdd vdd sg13_lv_pmos w=240u l=12u ng=10 as=52.8p ad=45.6p ps=292.4u pd=243.8u $ 62.5 uA, Vdsat 0.25 V fits the 0.3 V drop, L for 1/f
xcascode_p stage1_p cascode_gate fold_p vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u $ 12.5 uA fold current, wide for a low fold impedance
xcascode_n stage1_n cascode_gate fold_n vdd sg13_lv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u $ 12.5 uA fold current, wide for a low fold impedance
xsink_p stage1_p sink_gate vss vss sg13_lv_nmos w=20u l=12u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 12.5 uA, L for 1/f, Vdsat 0.22 V below the 0.45 V stage output
xsink_n stage1_n sink_gate vss vss sg13_lv_nmos w=20u l=12u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 12.5 uA, L for 1/f, Vdsat 0.22 V below the 0.45 V stage output

* Drive the outputs
* Each drive device is a stacked pair, because a single device leaks about 12 nA for each um of W at 85 C with its gate at 0 V.
xdrive_p outp stage1_p stack_p vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 70 uA keeps the drive out of cut-off when a sampling input kicks the output, stacked pair acts as 8u/1u
xdrive_low_p stack_p stage1_p vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ lower half of the stack
xdrive_n outn stage1_n stack_n vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 70 uA keeps the drive out of cut-off when a sampling input kicks the output, stacked pair acts as 8u/1u
xdrive_low_n stack_n stage1_n vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ lower half of the stack
xsource_diode source_gate source_gate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5 uA unit
xsource_p outp source_gate vdd vdd sg13_lv_pmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u $ fourteen units give 70 uA, Vdsat below the 0.31 V minimum drop
xsource_n outn source_gate vdd vdd sg13_lv_pmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u $ fourteen units give 70 uA, Vdsat below the 0.31 V minimum drop

* Compensate the second stage
xzero_p stage1_p miller_p vss rppd w=1u l=19.08u $ 5 kohm, above 1/gm of the drive so the zero sits in the left half plane
xzero_n stage1_n miller_n vss rppd w=1u l=19.08u $ 5 kohm, above 1/gm of the drive so the zero sits in the left half plane
* Each Miller capacitor is four units, because the kit allows at most 5,625 um^2 of MIM in one device.
xmiller_p1 outp miller_p cap_cmim w=64.52u l=64.52u $ a quarter of the 25 pF that sets the 5 MHz gain-bandwidth, with its extra edge
xmiller_p2 outp miller_p cap_cmim w=64.52u l=64.52u $ second quarter
xmiller_p3 outp miller_p cap_cmim w=64.52u l=64.52u $ third quarter
xmiller_p4 outp miller_p cap_cmim w=64.52u l=64.52u $ fourth quarter
xmiller_n1 outn miller_n cap_cmim w=64.52u l=64.52u $ a quarter of the 25 pF that sets the 5 MHz gain-bandwidth, with its extra edge
xmiller_n2 outn miller_n cap_cmim w=64.52u l=64.52u $ second quarter
xmiller_n3 outn miller_n cap_cmim w=64.52u l=64.52u $ third quarter
xmiller_n4 outn miller_n cap_cmim w=64.52u l=64.52u $ fourth quarter

* Sense the common modes
* The output sense has ports of its own, joined to the outputs at the top level,
* so that a bench can open the common-mode loop between drive and sense.
xsense_out_p sensep sense_out vss rppd w=0.5u l=778.2u $ 400 kohm barely loads the output
xsense_out_n sensen sense_out vss rppd w=0.5u l=778.2u $ 400 kohm barely loads the output
xsense_ref_p refp sense_ref vss rppd w=0.5u l=778.2u $ 400 kohm takes 1.25 uA from a 0.8 mA collector
xsense_ref_n refn sense_ref vss rppd w=0.5u l=778.2u $ 400 kohm takes 1.25 uA from a 0.8 mA collector

* Steer the sink currents
xsense_tail sense_tail source_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ two units give 10 uA
xsense_pair_out sink_gate sense_out sense_tail vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ near weak inversion for gm, shifted gate keeps the tail in saturation at 1.14 V
xsense_pair_ref sense_dump sense_ref sense_tail vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ matches the output side
xsense_diode sink_gate sink_gate vss vss sg13_lv_nmos w=8u l=12u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ the sinks carry 2.5 times its 5 uA
xsense_dump sense_dump sense_dump vss vss sg13_lv_nmos w=8u l=12u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ same drain voltage as the sensing side

* Switch gates off in power-down
xoff_bias ib_ota disable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, holds a gate node only
xoff_tail tail_gate disable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, holds a gate node only
xoff_sink sink_gate disable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, holds a gate node only
xoff_stage1_p stage1_p disable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns the drive off so the outputs float up to vdd
xoff_stage1_n stage1_n disable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns the drive off so the outputs float up to vdd
xoff_top top_gate enable vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, holds a gate node only
xoff_cascode cascode_gate enable vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, holds a gate node only
xoff_source source_gate enable vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, holds a gate node only

.ends wa_ota
