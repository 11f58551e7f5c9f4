wakeamp datasheet
=================

wakeamp is a low-noise preamplifier for a 1 ohm, 1 mH VLF loop antenna, built
as a hard macro in IHP SG13G2. It amplifies the loop's EMF by 40 dB with
about 1 nV/rtHz of input noise at 10 kHz, and drives the sampling input of a
modulator differentially. It is meant to be duty-cycled. You raise EN, wait
until the signal is at its settled gain, record the burst, and lower EN, after
which the macro draws well under 1 uA. At the three corners of the sign-off,
which CI runs, the signal is at its settled gain about 17 us after EN (wake
bench, ``.ci/run``, extracted). At other ends of the supply and temperature
range it takes longer.

The loop connects directly across the bases of a grounded-emitter npn13G2
pair. A delta-VBE replica loop sets the pair's current, so the gain is a ratio
of rsil resistors. It moves by 0.12 dB over the three corners of the sign-off
(``.ci/run``, extracted) and lies up to 0.64 dB below typical at 85 C and
1.14 V with wcs passives (``make crossings``, extracted). A fully differential
two-stage OTA, closed by rsil resistors, supplies the rest of the gain. No trim
is needed.

Every figure below names the run that made it and says whether it comes from
the model, the schematic or the extracted layout. "Extracted" means that
wa_core, wa_ota and wa_bias are all simulated from their extracted layouts
(capacitance only), with R1, R2 and the wiring between the blocks from the
top level's schematic. The gain of the whole macro extracted flat, top level
included, is given apart.

Block diagram
-------------

::

     loop           wa_core                              wakeamp top
    +--------+ inp +--------------------------+ cp   R1  +--------------+ outp
    | 1 ohm  |---->| npn13G2 pair, rsil loads |---/\/--->| wa_ota       |-----> 1 kohm, 2 pF
    | 1 mH   |---->| base line from replica QA|---/\/--->| folded       |-----> 1 kohm, 2 pF
    +--------+ inn | QA/QB, RE, error amp     | cn   R1  | cascode +    | outn
                   +-----------^--------------+          | Miller, CMFB |
                               | ib_ea, enable           +--^-------+---+
                   +-----------+---------------------------+--+     | R2 from each
      en --------->| wa_bias: constant-gm bias, start-up, EN  |     | output to the
                   +------------------------------------------+     | summing node

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - 1.14 V to 1.32 V
   * - vss
     - ground
     - also the emitters of the input pair
   * - en
     - digital input
     - high enables the macro, CMOS level of the vdd domain, a few fF of load
   * - inp, inn
     - analog input
     - loop terminals, biased internally at the pair's VBE (about 0.65 V at 27 C)
   * - outp, outn
     - analog output
     - differential output, common mode 0.30 V to 0.48 V below vdd

Connect the loop directly between inp and inn, with no coupling capacitor and
nothing else to ground. The inputs are biased through 1 kohm base resistors
from the replica's base line, so the loop's DC resistance must stay low (1 ohm
here). Each output is meant to drive 1 kohm in series with 2 pF, the sampling
input of the modulator. The outputs carry the collectors' common mode, so the
next stage must accept 0.65 V to 1.02 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
   * - Supply vdd
     - 1.14 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 85 C
   * - Loop
     - 1 ohm, 1 mH
     -
   * - Load on each output
     - 1 kohm in series with 2 pF
     -
   * - Output amplitude for HD3 under -70 dBc
     -
     - 300 mV peak differential (-70.3 dBc there at the slow corner)

The three corners of the sign-off are typical (tt, 1.2 V, 27 C), slow (ss,
1.14 V, -40 C, wcs passives and HBTs) and fast (ff, 1.32 V, 85 C, bcs).

Electrical characteristics
--------------------------

Min and max are taken over the three corners, and typical is the typical
corner. The main source is ``.ci/run`` on a clean clone, which runs ``signoff
run`` on the five configurations in ``signoff/``. The records come from the
Make targets named in the source column, outside CI. They were last run before
the core's resistor block was redrawn and its wiring widened, which changed
no device, and were not run again on this layout.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Source
   * - Gain at 10 kHz, referred to the loop EMF
     - 40.000 dB
     - 40.000 dB
     - 40.124 dB
     - ac bench, .ci/run, extracted
   * - Gain at 10 kHz of the whole macro extracted flat, top level included
     - 39.991 dB
     - 40.001 dB
     - 40.137 dB
     - macro_ac bench, .ci/run, extracted macro
   * - Gain over 20 mismatch samples (typical corner)
     - 39.70 dB
     -
     - 40.14 dB
     - ac bench, .ci/run, extracted
   * - Gain at 10 kHz, model
     - 39.98 dB
     - 39.98 dB
     - 40.08 dB
     - model bench, .ci/run, model
   * - Gain departure from 300 Hz to 50 kHz
     - 0.15 dB
     - 0.17 dB
     - 0.21 dB
     - ac bench, .ci/run, extracted
   * - Input noise at 10 kHz, loop included
     - 0.86 nV/rtHz
     - 1.00 nV/rtHz
     - 1.08 nV/rtHz
     - noise bench, .ci/run, extracted
   * - Input noise at 1 kHz
     - 1.08 nV/rtHz
     - 1.25 nV/rtHz
     - 1.35 nV/rtHz
     - make record-noise, extracted
   * - Supply power, enabled
     -
     - 2.50 mW
     -
     - supply bench, .ci/run (typical corner only), extracted
   * - Supply current, EN low
     - 0.005 uA
     - 0.023 uA
     - 0.367 uA
     - make record-power-down, extracted
   * - Gain error 1 ms after EN, 1 mV EMF
     - 1.9e-6 %
     - 3.3e-6 %
     - 3.3e-6 %
     - wake bench, .ci/run, extracted
   * - Output outside the band between zero and the settled signal after EN
     - 1.66 mV
     - 1.81 mV
     - 1.85 mV
     - wake bench, .ci/run, extracted
   * - Time from EN until the output is within 1 mV of its settled signal
     - 16.2 us
     - 16.6 us
     - 16.6 us
     - wake bench, .ci/run, extracted
   * - Start-up, from the start of a 20 us supply ramp until the supply
       current stays within 1% of its settled value
     - 14.2 us
     - 16.1 us
     - 16.6 us
     - startup bench, .ci/run, extracted
   * - HD3 at 100 mV peak output
     - -103.1 dBc
     - -99.7 dBc
     - -91.5 dBc
     - wake bench, .ci/run, extracted
   * - HD3 at 100 mV peak into a switched-capacitor input
     - -106.0 dBc
     - -95.6 dBc
     - -86.0 dBc
     - make record-hd3-sampled, extracted
   * - Output common mode, corners, -40 to 85 C and 1.14 to 1.32 V
     - 0.646 V
     - 0.806 V
     - 1.018 V
     - make record-common-mode, extracted
   * - Output offset, 40 mismatch samples (typical corner)
     - -53.3 mV
     - sigma 28.3 mV
     - 65.1 mV
     - make record-offset, extracted
   * - Phase margin, OTA loop
     - 88.0 deg
     - 92.9 deg
     - 96.7 deg
     - stab_ota bench, .ci/run, extracted
   * - Phase margin, common-mode loop
     - 69.2 deg
     - 71.2 deg
     - 74.4 deg
     - stab_cmfb bench, .ci/run, extracted
   * - Phase margin, auto-bias loop
     - 61.9 deg
     - 66.0 deg
     - 70.3 deg
     - stab_bias bench, .ci/run, extracted

Supply power is bounded at the typical corner alone. At the fast corner
(1.32 V, 85 C) the macro draws 3.40 mW (supply bench, ``.ci/run``).

Gain against frequency
----------------------

.. image:: plots/gain.png

The gain is flat within 0.21 dB from 300 Hz to 50 kHz at every corner. The
gain is a ratio of rsil resistors, M ln N RL / RE times R2 / (R1 + RL), less
0.6 dB for the pair's base currents and emitter resistance and the OTA's
finite gain. It moves by 0.12 dB over the corners. The largest departure
outside the corners, at wcs passives and 85 C, is 0.64 dB below typical
(``make crossings``, extracted). The plot was drawn by
``doc/plots/make_plots.py`` from the runs of ``.ci/run`` on a clean clone.

Noise
-----

.. image:: plots/noise.png

The input noise is referred to the loop's EMF and includes the loop's own
1 ohm. It is lowest near 10 kHz. Below that the OTA's flicker noise rises, and
above it the current noise of the base resistors, which sees the loop's
inductance, takes over. At 10 kHz the model splits it into 0.76 nV/rtHz of
shot noise of the pair, 0.45 of the OTA, 0.27 each of RL and R1, 0.18 of the
base resistors, 0.15 of R2 and 0.13 of the loop (``make record-model``,
typical corner).

Wake-up
-------

.. image:: plots/wake_start.png

When EN rises, the bias starts within 0.3 us, the auto-bias loop within
about 2 us, and the output common mode within about 3 us. Meanwhile a switch
in wa_core holds the two collectors together, so the output carries no signal
while the second stage is not yet linear. The switch opens slowly from about
8 us after EN, the signal fades in, and at the three corners the output is
within 1 mV of its settled 100 mV signal 16.2 to 16.6 us after EN. At other
ends of the supply and temperature range it takes longer, so leave more time
before you record there. It leaves the band between zero and the settled
signal by at most 1.66, 1.81 and 1.85 mV at the slow, typical and fast
corners, each time in a glitch about 8 ns after the EN edge (wake bench,
``.ci/run``, extracted). The output amplitude over the cycle
ending 1 ms after EN is within 3.3e-6 % of its final value. The plots of the
wake transient were drawn from the same runs.

Before the switch was added, the signal reached the second stage while it was
still coming out of power-down, and a spike of 31.6, 81.8 and 16.2 mV beyond
that band appeared 1.5 to 3 us after EN at the typical, slow and fast corners,
and up to 140 mV at other phases of the EMF (wake bench, wa_core extracted,
before the switch).

.. image:: plots/wake.png

The macro wakes the same way after any sleep, because the switch closes
again in power-down. Over three enables, the first after power-up, the second
after a 1 us sleep and the third after a 10 us sleep, the error 1 ms after EN
stays below 3e-5 % and the gain equals the settled gain within 0.0001 dB at
every corner (``make record-wake-cycles``, extracted).

.. image:: plots/wake_cycles.png

Distortion
----------

.. image:: plots/hd3.png

HD3 grows by 40 dB per decade of output amplitude. It comes from the input
pair's exponential law and the OTA's class-A output stage, which is weakest at
the slow corner, where HD3 reaches -91.5 dBc at 100 mV peak (wake bench,
``.ci/run``) and -70.3 dBc at 300 mV (``make record-hd3``, extracted). Keep the
differential output below 300 mV peak where you need HD3 under -70 dBc at
every corner.

A switched-capacitor sampling input kicks each output at every sample. With a
2 pF capacitor reset to 0.6 V and reconnected through a CMOS switch and
1 kohm at 1 MHz, HD3 of the samples at 100 mV peak is -95.6, -86.0 and
-106.0 dBc at the typical, slow and fast corners, and the sampled gain lies
0.02 to 0.04 dB above the continuous gain (``make record-hd3-sampled``,
extracted). The kick grows with the output common mode, and at -40 C and
1.32 V the samples' HD3 is still -83.9 dBc with typical and -82.6 dBc with
slow transistors (the same bench, extracted).

Output common mode and offset
-----------------------------

The output common mode follows the collectors of the input pair, which sit
0.30 V to 0.48 V below vdd, a drop proportional to absolute temperature. It
spans 0.646 V (fast, 85 C, 1.14 V) to 1.018 V (slow, -40 C, 1.32 V) and stays
within -10.2 mV to +4.7 mV of the collector level
(``make record-common-mode``, extracted).

.. list-table::
   :header-rows: 1

   * - Temperature
     - 1.14 V
     - 1.20 V
     - 1.32 V
   * - -40 C, typical
     - 0.829 V
     - 0.890 V
     - 1.012 V
   * - 27 C, typical
     - 0.744 V
     - 0.806 V
     - 0.928 V
   * - 85 C, typical
     - 0.666 V
     - 0.730 V
     - 0.855 V

Over 40 mismatch samples at the typical corner, the differential output
offset has a mean of 9.5 mV, a sigma of 28.3 mV and a worst value of
65.1 mV (``make record-offset``, extracted), so the next stage must tolerate
about 0.1 V of differential offset or remove it.

Power-down
----------

With EN low, every bias is off and the pair's base line is pulled to vss. The
outputs are not driven, and the collector loads, R1 and R2 pull both outputs
to vdd, less than 0.4 mV below it, with no current flowing. The supply
current is 0.023 uA at the typical corner and 0.367 uA at the fast corner,
almost all of it MOS leakage at 85 C (``make record-power-down``, extracted).
About 0.07 uA of it is the gate current of the collector switch, which is
closed in power-down. Note that the outputs therefore step from vdd to their
common mode when EN rises.

Layout
------

The macro is one hard block of 1,074.4 by 516.0 um (554,390 um2, the sign-off's
wakeamp.area_um2 in ``.ci/run``). ``make layout`` builds its GDS,
``build/gds/wakeamp.gds``, and ``make`` writes its LEF abstract,
``build/lef/wakeamp.lef``, beside it. Neither is committed. The core sits at
the left with the loop inputs on the left edge, the OTA at the right with the
outputs on the right edge, and the feedback network and the bias cell above
the OTA. The kit's DRC deck finds no error in the whole macro, its LVS
matches the schematic, and the kit's antenna rules find no violation
(``.ci/run``).

.. image:: plots/layout_macro.png

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position
   * - inp
     - left
     - Metal3
     - y = 325.0 to 326.6 um
   * - inn
     - left
     - Metal3
     - y = 328.0 to 329.6 um
   * - outp
     - right
     - Metal3
     - y = 285.2 to 286.2 um
   * - outn
     - right
     - Metal3
     - y = 283.6 to 284.6 um
   * - en
     - top
     - Metal2
     - x = 747.14 to 747.74 um
   * - vss
     - top and bottom
     - TopMetal2
     - eight stripes centred at x = 12.6, 73.6, 181.6, 316.6 and 424.6 um
       (10 um wide) and 502.3, 718.7 and 1063.4 um (4 um wide)
   * - vdd
     - top and bottom
     - TopMetal2
     - four stripes centred at x = 219.9 um (6 um wide) and 508.3, 795.6
       and 1070.4 um (4 um wide)

Positions are from the lower left corner of the macro, and each supply stripe
runs the full height of the macro, so it is a pin at both edges.

To place the macro:

- Connect vdd and vss to the chip's grid at the stripes' ends, at both edges
  where you can. TopMetal1 bars inside each edge join the stripes of each net,
  but they are narrow. The macro holds no decoupling capacitor. Every row is
  met with the supply fed through 0.5 ohm, so place the chip's decoupling close
  to the stripes' ends.
- The LEF obstructs every layer over the whole macro but the pins, so nothing
  of the chip runs over the input pair, the replicas or the base network.
- Run the loop's two routes from its pads to inp and inn side by side, of equal
  length and away from any switching line, because they carry nanovolts. The
  loop connects straight across inp and inn, with no coupling capacitor and
  nothing to ground. The pads and their protection are outside the macro.
- en reaches 0.195 um2 of gate inside the macro (the LEF's ANTENNAGATEAREA),
  so your route to it needs its own antenna check.
- Keep the two output routes to the modulator matched as well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring
   * - wa_core
     - 219,247 um2
     - 9,113 fF
   * - wa_ota
     - 179,137 um2
     - 8,346 fF
   * - wa_bias
     - 22,270 um2
     - 377 fF
   * - wakeamp, the whole macro extracted flat
     - 554,390 um2
     - 20,909 fF

wa_core holds the pair and the replicas in one common-centroid array. It
holds 3,688 npn13G2 emitters, which leaves 312 of the 4,000 per chip that the
SG13G2 Layout Rules recommend (section 6.1.3) for the rest of the radio chip.

.. image:: plots/layout_core.png

.. image:: plots/layout_ota.png

.. image:: plots/layout_bias.png

The model
---------

``model/wakeamp.py`` gives the gain, the poles, the noise, HD3 and the
wake-up from a file of parameters. The ``model`` bench of the sign-off fits
those parameters at each corner from simulations of wa_core, wa_ota and
wa_bias, and compares the model's gain at 10 kHz with the whole macro's. They
agree within 0.11 dB at every corner. You can run the model at any parameter
file, for example ``python3 model/wakeamp.py
build/records_model/spec/model/typical/parameters.json`` after ``make
record-model``, whose tables are in ``doc/records``.
