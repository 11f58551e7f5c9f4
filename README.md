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
sampling input. A constant-gm bias feeds the error amplifier and the OTA.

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

Every figure below comes from `signoff run signoff/wakeamp.toml` on the
schematic (transistors with estimated wire loads). No layout is drawn yet, so
none comes from an extracted layout. The worst value over the typical, slow
and fast corners is given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain at 10 kHz, typical | 39.5 to 40.5 dB | 40.07 dB | typical |
| Gain at 10 kHz, every corner | 38.5 to 41.5 dB | 40.07 to 40.19 dB | slow, fast |
| Gain over 20 mismatch samples | 39.5 to 40.5 dB | 39.79 to 40.30 dB | typical |
| Spread of gain from typical | 1 dB or less | 0.13 dB | |
| Response from 300 Hz to 50 kHz | 3 dB or less | 0.22 dB | slow |
| Input noise at 10 kHz | 1.5 nV/rtHz or less | 1.08 nV/rtHz | fast |
| Power when enabled | 3.2 mW or less | 2.43 mW | typical |
| Power-down current | 2 uA or less | 0.26 uA | fast |
| Wake-up error 1 ms after EN | 1% or less | 1.2e-6 % | typical |
| Start-up from a supply ramp | 500 us or less | 16.9 us | slow |
| Transient gain, 1 mV EMF | 39.5 to 40.5 dB (typical) | 40.07 dB | typical |
| Phase margin, OTA loop | 55 deg or more | 79 deg | fast |
| Phase margin, CMFB loop | 55 deg or more | 70 deg | slow |
| Phase margin, auto-bias loop | 55 deg or more | 63 deg | fast |
| HD3 at 100 mV peak output (stretch) | -70 dBc or better | -74.9 dBc | slow |
| Model against transistors | 0.5 dB or less | not built | |

`doc/plots/gain.png` shows the gain against frequency at the three corners and
`doc/plots/wake.png` the start of the wake transient, both from the same run.

The output offset of the 20 mismatch samples spans -67 mV to +71 mV
(sigma 40 mV), printed by the ac bench as `offset_mv`. It gates nothing.

## Using it

You need ngspice 45, Python 3 with numpy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which is a
required tool. Two commands cover normal work:

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run signoff/wakeamp.toml`, every bench at every corner, the mismatch run and the planted fault |
| `make test` | runs the tests of the project's own measurement code |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints. While you design, run one bench at one
corner with `make sim BENCH=wake CORNER=typical`, and the crossing of fast
transistors at 1.14 V with `make crossings`, which CI does not run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | wa_core, wa_ota, wa_bias and the top level wakeamp, hand-written SPICE |
| benches/ | the ngspice decks, their fixture, the operating-point seed and `measure.py` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of `measure.py`, and the planted fault in tests/faults/ |
| doc/ | design notes, the design review findings and the design failures |

`doc/design.rst` explains where the circuit departs from its plan,
`doc/design_review.rst` keeps the review's failing cases and the runs that
cover them, and `doc/failures.rst` records each failure met while designing.

## Not done yet

The common-centroid layout of wa_core, the Python model, the fault that must
move a figure of the model and the layout fault are not built. They stand in
`signoff/pending`, so the verdict is `SIGNOFF OPEN`.
