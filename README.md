# wakeamp

wakeamp is a duty-cycled preamplifier for a VLF loop antenna, built as a hard
macro in IHP SG13G2 for a battery radio chip that wakes, records a burst of the
300 Hz to 30 kHz band, and sleeps. It amplifies the EMF of a 1 ohm, 1 mH loop
by 40 dB with an input noise under 1.5 nV/rtHz at 10 kHz, and its gain is
settled within 1 ms of EN. It runs from 1.14 V to 1.32 V over -40 C to 85 C.

The loop is connected directly across the bases of a grounded-emitter npn13G2
pair with rsil loads. A delta-VBE replica loop sets the pair's current, so its
gain against rsil loads is a ratio of rsil resistors and stays flat over
temperature and process. A fully differential two-stage Miller OTA, closed by
rsil resistors, supplies the rest of the gain and drives the modulator's
sampling input. A constant-gm bias feeds the error amplifier and the OTA. For
the first 8 to 17 us after EN a switch holds the pair's collectors together,
so that no signal reaches the OTA before its loop has closed. The three blocks
are drawn in Magic, the core common-centroid, and every row simulates their
extracted layouts. A top-level script places them with R1 and R2, the wiring
between them, the supply grid and the pins, and one more row simulates the
whole macro extracted flat.

```
  loop           wa_core                               wakeamp top
 ┌────────┐ inp ┌──────────────────────────┐ cp   R1   ┌──────────────┐ outp
 │ 1 ohm  ├────►│ npn13G2 pair, rsil loads ├────/\/───►│ wa_ota       ├─────► 1 kohm, 2 pF
 │ 1 mH   ├────►│ base line from replica QA├────/\/───►│ folded       ├─────► 1 kohm, 2 pF
 └────────┘ inn │ QA/QB, RE, error amp     │ cn   R1   │ cascode +    │ outn
                └───────────▲──────────────┘           │ Miller, CMFB │
                            │ ib_ea, enable            └──▲───────┬───┘
                ┌───────────┴──────────────────────────────┴──┐    │ R2 from each
   en ─────────►│ wa_bias: constant-gm bias, start-up, EN     │    │ output to the
                └─────────────────────────────────────────────┘    │ summing node
```

## Results

Every transistor figure below comes from `.ci/run` on a clean clone, which
runs `signoff run` on the five configurations in `signoff/`. Every row
simulates the extracted layouts of wa_core, wa_ota and wa_bias (capacitance
only), with the top level from its schematic, and gain_macro simulates the
whole drawn macro extracted flat, top level included. The worst value over the typical, slow and fast corners is given. The
model column gives the Python model's worst figure from the model bench of the
same run, where the model has one. The datasheet, `doc/datasheet.rst`, gives
the minimum, typical and maximum of each figure and the main curves.

| Row | Limit | Worst, extracted | Worst, model | Where |
|---|---|---|---|---|
| Gain at 10 kHz, typical | 39.5 to 40.5 dB | 40.00 dB | 39.98 dB | typical |
| Gain at 10 kHz, every corner | 38.5 to 41.5 dB | 40.00 to 40.12 dB | 39.98 to 40.08 dB | slow, fast |
| Gain at 10 kHz, whole macro extracted flat | 38.5 to 41.5 dB | 39.99 to 40.14 dB | | slow, fast |
| Gain over 20 mismatch samples | 39.5 to 40.5 dB | 39.70 to 40.14 dB | | typical |
| Spread of gain from typical | 1 dB or less | 0.12 dB | 0.10 dB | |
| Response from 300 Hz to 50 kHz | 3 dB or less | 0.21 dB | | slow |
| Input noise at 10 kHz | 1.5 nV/rtHz or less | 1.08 nV/rtHz | 1.09 nV/rtHz | fast |
| Power when enabled | 3.2 mW or less | 2.50 mW | | typical |
| Power-down current | 2 uA or less | 0.37 uA | | fast |
| Wake-up error 1 ms after EN | 1% or less | 3.3e-6 % | within 1% after 21.6 us | typical |
| Start-up, from the start of a 20 us supply ramp until the supply current stays within 1% | 500 us or less | 16.6 us | | slow |
| Transient gain, 1 mV EMF | 39.5 to 40.5 dB (typical) | 40.01 dB | | typical |
| Phase margin, OTA loop | 55 deg or more | 88.0 deg | | fast |
| Phase margin, CMFB loop | 55 deg or more | 69.2 deg | | slow |
| Phase margin, auto-bias loop | 55 deg or more | 61.9 deg | | fast |
| Phase margin, auto-bias loop of wa_core alone | 55 deg or more | 62.5 deg | | fast |
| Phase margin, OTA loop of wa_ota alone | 55 deg or more | 90.1 deg | | fast |
| Start-up of wa_bias alone, from the start of a 20 us supply ramp until each bias current stays within 1% | 500 us or less | 18.8 us | | slow |
| HD3 at 100 mV peak output (stretch) | -70 dBc or better | -91.5 dBc | -89.5 dBc | slow |
| Model against transistors, gain at 10 kHz | 0.5 dB or less | 0.11 dB | | fast |

The worst of the 20 mismatch samples is sample 11 at 39.702 dB, 0.202 dB
inside the row. The spread is set by QA's area mismatch, and `doc/design.rst`
explains why it could not be cut within the kit's limit on npn13G2 emitters.

When EN rises with a 1 mV EMF present, the output leaves the band between zero
and its settled signal by at most 1.81, 1.66 and 1.85 mV at the typical, slow
and fast corners, each a glitch about 8 ns after the EN edge, and it is within
1 mV of its settled signal 16.2 to 16.6 us after EN (wake bench). Before the
collector switch the same figure was 31.6, 81.8 and 16.2 mV, a spike 1.5 to
3 us after EN. `doc/plots/wake_start.png` shows the first 20 us at the three
corners, `doc/plots/wake.png` the first 200 us and `doc/plots/gain.png` the
gain against frequency, all drawn from the runs of that `.ci/run`.

Into a switched-capacitor sampling input that resets its 2 pF to 0.6 V at
1 MHz, HD3 at 100 mV peak is -95.6, -86.0 and -106.0 dBc at the typical,
slow and fast corners (record `make record-hd3-sampled`). The OTA's output
stage carries 70 uA a side for that, twice the plan's.

The planted faults are all caught in the same run. In the macro,
`output_parked_low` fails power_down, `start_sense_sink_swapped` and
`start_injector_into_wide` fail startup, and `emitter_resistor_short`
(RE drawn 18 um short) fails gain_typ while it moves the model's gain with the
transistors'. In wa_bias, `bias_kick_on_gate_p` (the kick's drain on the PMOS
gate line) fails startup_bias. The three layout faults fail LVS:
`pair_collector_on_wrong_rail` in wa_core, `sense_resistor_on_wrong_output` in
wa_ota, `mirror_unit_on_wrong_output` in wa_bias and, in the top level,
`summing_lines_crossed`, which drops each summing line of the feedback
network onto the other input of the OTA.

The macro has no clocked logic. EN only passes through two inverters in
wa_bias, so the specification's logic checks (a reset test in Icarus, the
OpenROAD flow and a planted logic fault) have nothing to judge, and none is
built.

On eight cores `.ci/run` took 17 min 53 s on a clean clone with an empty HOME,
and 98 min of CPU time, so a machine with two cores needs at least 49 minutes.
`make signoff` runs the five configurations side by side.

The sign-off extracts capacitance only. `make vss-grid` computes the
resistance of the wiring that the gain depends on from the drawn macro, and
puts the real gain 0.013 dB below the simulated one at the fast corner with
the kit's typical resistances and 0.018 dB below with its high-end ones.

## Layout

Each drawn cell has one Magic script in `layout/`, built by `make layout`, and
its picture in `doc/plots/` is drawn from the built GDS by `make layout-plot`.
The top-level script `layout/wakeamp.tcl` places the three blocks, the core at
the left with the loop inputs on the left edge and the OTA at the right with
the outputs on the right edge. It draws R1 and R2 above the OTA, each R2 as 14
segments interleaved ABBA with the other side's about R1 of both sides, with a
dummy at each end, and runs the wiring between the blocks through a channel of
vertical lines. It lays a grid of TopMetal2 stripes from the bottom edge to the
top edge, joined by TopMetal1 bars along both edges, and writes the macro's
LEF abstract. The kit's KLayout deck finds no DRC error in any cell or in the
whole macro, each one's LVS matches its schematic, signoff's LEF check passes
the abstract (`.ci/run`), and `make antenna` finds no antenna violation in the
whole macro.

| Cell | Area (CELL.area_um2) | Extracted wiring (CELL.wiring_fF) | Matching |
|---|---|---|---|
| wakeamp, the whole macro, 1,074.4 by 516.0 um | 554,385 um2 | 20,909 fF | the blocks' own, R1 and R2 interleaved ABBA between dummies, equal input and output routes |
| wa_core | 219,247 um2 | 9,113 fF | pair, QA and QB in one common-centroid npn13G2 array, PA and PB interdigitated, error amplifier and base resistors ABBA |
| wa_ota | 179,137 um2 | 8,346 fF | input pair ABBA in both axes with dummy fingers, sources, cascodes and sinks interdigitated, Miller capacitors and sense resistors mirrored and interleaved |
| wa_bias | 22,270 um2 | 377 fF | unit NMOS among the four wide units, PMOS mirror interdigitated, rppd between dummies |

The core holds 3,688 npn13G2 emitters, which leaves 312 of the 4,000 that the
SG13G2 Layout Rules recommend for a whole chip. `doc/design.rst` (section
"Emitter count") gives what halving the pair would cost and why the count is
kept.

| Pin | Edge | Layer | Position from the lower left corner |
|---|---|---|---|
| inp, inn | left | Metal3 | y = 325.0 to 326.6 um and 328.0 to 329.6 um |
| outp, outn | right | Metal3 | y = 285.2 to 286.2 um and 283.6 to 284.6 um |
| en | top | Metal2 | x = 747.14 to 747.74 um |
| vss | top and bottom | TopMetal2 | eight stripes, centred at x = 12.6, 73.6, 181.6, 316.6, 424.6, 502.3, 718.7 and 1063.4 um |
| vdd | top and bottom | TopMetal2 | four stripes, centred at x = 219.9, 508.3, 795.6 and 1070.4 um |

![wakeamp layout with its pins](doc/plots/layout_macro.png)

![wa_core layout](doc/plots/layout_core.png)

![wa_ota layout](doc/plots/layout_ota.png)

![wa_bias layout](doc/plots/layout_bias.png)

## Using it

You need ngspice 45, Magic, Netgen, KLayout, Python 3 with numpy, pytest and
the klayout module,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command, which is a required tool. The last line of `signoff run` is its
verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.
`.ci/run` installs what it needs and calls `make test`, `make antenna`,
`make vss-grid` and then `make signoff`.

| Command | What it does |
|---|---|
| `make test` | draws and extracts the three cells and the whole macro, then runs the tests of the model, of the project's own measurement, record and layout code, and of the operating-point seeds |
| `make antenna` | runs the kit's antenna rules on the whole macro and fails on any violation |
| `make vss-grid` | computes the resistance of the core's vss grid, of the collector paths and of QB's emitter wiring from the built macro, with their gain effects, and fails beyond 0.1 mV or 0.05 dB |
| `make signoff` | draws the cells and runs `signoff run` side by side on `signoff/wakeamp.toml` (every bench and the model at every corner, the mismatch run and four planted circuit faults), `signoff/wakeamp_macro.toml` (DRC, LVS, extraction and LEF of the whole macro, gain_macro and its planted layout fault), `signoff/wa_core.toml`, `signoff/wa_ota.toml` and `signoff/wa_bias.toml` (DRC, LVS, extraction, each block's own row and its planted faults), then prints each log |
| `make layout` | draws the three cells and the whole macro into `build/gds/`, and writes the macro's LEF abstract into `build/lef/` |
| `make layout-plot` | draws `doc/plots/layout_core.png`, `layout_ota.png`, `layout_bias.png` and `layout_macro.png` from the built GDS |
| `make extract` | extracts the drawn cells and the whole macro into `build/extracted`, whose nets the seed files name |
| `make sim BENCH=wake CORNER=typical` | runs one bench at one corner while you design |
| `make crossings` | runs each block's shortest bench, each block's own bench and the row benches at seven crossings of process, passives and temperature at 1.14 V, outside CI |
| `make record-model` | runs the model bench at the three corners and writes the model's tables and `doc/plots/hd3.png`, outside CI |
| `make records-transistors` | runs the transistor records (noise spectrum, wake over EN cycles, offset over 40 samples, common mode, power-down outputs), outside CI |
| `make record-hd3` | runs HD3 against output amplitude on transistors at the three corners, outside CI |
| `make record-hd3-sampled` | runs HD3 into a switched-capacitor sampling input on transistors at the three corners, outside CI |

When you change a cell or the layout, run `make extract` and
`python3 benches/make_guess.py`, because the seed files name every net and
every npn13G2's thermal node of the netlists, and `make test` fails on a
stale seed. A drawn cell must label every inner net that a seed names.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | wa_core, wa_ota, wa_bias and the top level wakeamp, hand-written SPICE |
| model/ | the Python model and the script that fits its parameters from block simulations |
| layout/ | the Magic scripts of wa_core, wa_ota, wa_bias and the top level wakeamp, their shared painting helpers, two small KLayout helpers and the calculation of the wiring resistance |
| benches/ | the ngspice decks, their fixture, the operating-point seeds, the configurations of the crossings and the records, and `measure.py` |
| signoff/ | the five sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the model, of `measure.py`, of the record scripts, of the wiring calculation and of the seeds, their cases, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design notes, the design review findings, the design failures, the plots and the records |

`doc/datasheet.rst` is written for the chip team that integrates the macro.
`doc/design.rst` explains where the circuit departs from its plan, describes
the model and the records,
`doc/design_review.rst` keeps the review's failing cases and the runs that
cover them, and `doc/failures.rst` records each failure met while designing.

## Open items

`signoff/pending` is empty, and all five configurations end `SIGNOFF PASS`.
The core's layout holds no npn13G2 dummies. The records outside CI (noise
spectrum, wake cycles, offset, common mode, power-down outputs, HD3 and the
model's tables) were last run before the core's resistor block was redrawn and
its wiring widened, and were not run again on this layout. `doc/design.rst`
lists the known weaknesses that gate no row.
