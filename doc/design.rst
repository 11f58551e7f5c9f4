wakeamp design notes
====================

wakeamp amplifies the EMF of a 1 ohm, 1 mH loop by 40 dB. The loop sits
directly across the bases of a grounded-emitter npn13G2 pair (wa_core), whose
collector current is set by a delta-VBE replica loop, so that the pair's gm
times its rsil loads is a ratio of rsil resistors. A fully differential OTA
(wa_ota), closed by rsil resistors R1 and R2, supplies the remaining 16.6 dB.
A constant-gm bias (wa_bias) feeds the error amplifier and the OTA and buffers
EN. wa_core, wa_ota and wa_bias are drawn in Magic, and every row of the
sign-off simulates their extracted netlists. This page explains where the
circuit departs from the plan and why. The figures name the run that made
them, and say whether each block was extracted or schematic. Figures from
before a block was drawn simulate its schematic.

Ports of the cells
------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - wa_core
     - vdd vss inp inn cp cn ib_ea enable disable ea_out pgate
   * - wa_ota
     - vdd vss inp inn outp outn sensep sensen refp refn ib_ota enable disable
   * - wa_bias
     - vdd vss en enable disable ib_ea ib_ota
   * - wakeamp
     - vdd vss en inp inn outp outn

The top level is built as ``wakeamp_open``, which brings out two loop breaks,
and ``wakeamp``, which joins them. In wa_core the error amplifier's output
(``ea_out``) and the gates of the replica sources (``pgate``) are separate
ports. In wa_ota the output drivers (``outp``, ``outn``) and the common-mode
sense resistors (``sensep``, ``sensen``) are separate ports. The stability
benches put Tian's probe into these breaks, where every loop of the block
closes, and every other bench uses ``wakeamp``, where the breaks are wires.

Departures from the plan
------------------------

Bias currents are sourced, not sunk.
  The error amplifier and the OTA both have NMOS tails, so wa_bias sources
  ib_ea (5 uA at typical) and ib_ota (10 uA) from PMOS mirrors into NMOS
  diodes inside the receiving cell. A sunk current would have needed a second
  mirror in each cell. The constant-gm currents spread from 3.3 uA to 7.2 uA
  for ib_ea over the corners (scratch run of wa_bias alone).

The auto-bias loop has a Miller capacitor with a zero.
  The error amplifier drives the large gates of PA and PB, and the QB
  collector is a second high-impedance node. A 4 pF capacitor from pgate to
  the QB collector splits the two poles, and a 10 kohm rppd resistor in series
  adds a zero near crossover. stab_bias gives 67, 72 and 63 degrees at the
  typical, slow and fast corners (schematic).

The start-up of the core senses a copy of PA.
  A small PMOS injects into the QA node while a twentieth-size copy of PA
  carries less than a sink taken from the error amplifier's bias. Once PA
  carries about a third of its final current, the copy wins and the injector
  turns off.

The OTA's first stage is a folded cascode.
  The OTA's input common mode is the collector level, only 0.31 V to 0.52 V
  below vdd, so a plain NMOS pair with PMOS loads would leave no room for the
  second stage's PMOS gate. A folded cascode with an NMOS input pair of 3000/4
  um per side (for 1/f noise at 10 kHz) feeds NMOS output drivers with PMOS
  current sources. Each Miller capacitor is 25 pF with 5 kohm in series,
  drawn as four cmim units in parallel, because the kit's DRC refuses more
  than 5,625 um2 of MIM in one device.

The OTA's output stage carries 70 uA a side.
  The plan's 35 uA held HD3 into the specification's stand-in load, but a
  switched-capacitor sampling input kicks each output at every sample and the
  drive then cut off at the slow corner. Doubling the drive and its PMOS
  source holds HD3 into such an input at every corner (see the distortion
  below) for about 0.09 mW more.

The core mutes its collectors after EN.
  The OTA is not linear while its outputs come down from vdd, so a signal on
  the collectors in the first microseconds after EN wound up its first stage
  and left a spike of up to 140 mV on the outputs. A PMOS switch across the
  collectors holds them together until the OTA's loop has closed, and then
  opens slowly (see the start transient below).

The bias cell's kick node has a leaker.
  The kick node of wa_bias was charged only by a mirror copy, so it floated
  when the bias was off, and the zero-current state was a DC solution. The
  operating point of the whole macro then failed to converge at the slow
  corner. A 0.15/40 um NMOS now holds the node low, and a full-size copy
  (1.7 uA at the slow corner) holds it high when the bias runs.

Typical gain is centred by RE and R2.
  With RE of about 655 ohm (rsil, 2/186.7 um) and R2 of 6.8 kohm the
  typical gain was 40.00 dB in the ac bench (schematic). The first cut had RE
  at 2/185.3 um and sat at 40.065 dB, and centring it gave gain_mismatch the
  margin it needs (see the spread of the gain below). The OTA's DC loop gain
  leaves a gain error of a few hundredths of a dB, which falls when the output
  stage carries more current. Doubling that current (see the distortion
  below) raised the typical gain to 40.030 dB and the highest of the 20
  mismatch samples to 40.525 dB, above the row. R2 is therefore 2/1944.5 um,
  0.35% shorter than before, which puts the typical gain back at 40.000 dB
  and the samples at 39.79 to 40.494 dB (``signoff sim`` of the ac bench with
  20 samples, extracted core).

Every npn13G2 heats itself.
  The instances carry no ``selft`` parameter, so they run with the kit's
  self-heating model. The extracted netlist gives each npn13G2 only its nx,
  and the schematic must be the same circuit. The plan allowed ``selft=0``
  because no device heats by more than 0.01 K, and the figures agree. With the
  default the ac bench gave 40.061 dB at the slow corner (``signoff sim``,
  schematic, first cut's sizes), where the review of the first cut had read
  40.065 dB with ``selft=0``.
  The thermal node of each device needs a seed of its own, as the next
  section explains.

Operating point of the small-signal benches
-------------------------------------------

The enabled macro has self-biased loops with a zero-current state, and
ngspice's Newton, gmin and source stepping often fail on it at the slow and
fast corners. ngspice then falls back to a pseudo-transient operating point,
and the ac analysis around that point was 0.33 dB low at the typical corner
(39.735 dB against 40.067 dB). The ac, noise and stability benches therefore
power the macro up by a 100 us transient from EN low, seed every net with its
last value as a nodeset, and solve again. The post script
``measure.py operating-point`` fails the run if any operating point after the
seed fell back to the pseudo-transient method.

Each npn13G2 also has a thermal node ``t`` inside the kit's subcircuit. Left
free, these nodes stopped the seeded operating point at the fast corner and at
85 C in the crossings, where ngspice then fell back to its pseudo-transient and
stalled. The seed files hold every thermal node at 0 V, which is within
0.01 K of the solution, and every bench then converges at once. The same seed
file serves the extracted cells and the ``--schematic`` runs, so it names the
thermal nodes of both netlists. ngspice ignores the set that a run lacks, with
a warning. ``measure.py operating-point`` counts these warnings and lets them
pass, while a missing net seed fails the run. A missing thermal seed cannot
hide a failure, because the operating point then falls back to the
pseudo-transient, which the same check fails.

``benches/make_guess.py`` writes the four seed files (``guess_top.spice``,
``guess_open.spice``, ``guess_core.spice`` and ``guess_ota.spice``) from the cell netlists and
from the extracted cells in ``build/extracted``, which ``make extract`` writes.
``make test`` extracts the drawn cells, regenerates the seeds into a scratch
folder and fails when they differ from the committed files, so you must run
``make extract`` and ``python3 benches/make_guess.py`` again whenever a cell
or the layout changes.

The seed files of the levels that hold the drawn OTA (``guess_top.spice``,
``guess_open.spice`` and ``guess_ota.spice``) start their transient from every
node at 0 V with EN low (``uic``), rather than from the operating point of the
enabled macro. That operating point failed at the slow corner once the
extracted OTA joined the netlist (see the design failures). ``guess_core.spice``
keeps the first operating point, so the core's start in the model bench is
unchanged.

The core's own bench, core_stab, places wa_core one level down inside a bench
subcircuit. The sign-off rewrites every name below a drawn cell placed as
``xdut`` into a flat net name, so the thermal node ``xdut.x82.t`` would become
``xdut.x82_t``, which does not exist, and lose its seed.

Layout of the core
------------------

You build the drawn core with ``make layout``, which writes the kit's npn13G2
PCell (Nx=1 and Nx=10) with KLayout and then runs ``layout/wa_core.tcl`` in
Magic into ``build/gds/wa_core.gds``. The MOS devices, rsil and rppd resistors
and the cmim come from Magic's device generators of the kit.

The pair, QA and QB share one array of 18 slots by 26 rows at a pitch of 27 by
11 um. The 16 pair rows hold P and N in ABBA order by row. Each side of the
pair has four mixed rows, with QA in the end slots and QB between them, and
then one row of QB alone. The emitter centroids of P, N, QA and QB all lie at
(241.175, 140.830) um in the GDS. Collectors and bases run on Metal1 along each
row and meet Metal2 lines in the gaps between the slots, the emitters are
strapped on Metal3, and vss is a Metal4 grid over the array. PA and PB are one
row of 42 PMOS fingers whose drains alternate in ABBA order, with a dummy
finger at each end. The error amplifier's pair is four 5 um halves in ABBA
order between two dummies. RL, Rb and RE are straight bars with a dummy bar at
each end of each group, and each replica base resistor is four rsil segments
interleaved ABBA with the other replica's. The collector mute (see the start
transient below) has its switch as 40 fingers of 20 um whose drains alternate
between cp and cn. Every port and every net that a bench probes or seeds is
labelled on metal in the top cell.

Between the array and the other devices run 21 horizontal Metal3 buses, one
for each port and each labelled inner net, each on its own track. Every device
above them reaches its bus on a Metal4 line straight down, and the array
reaches the buses on Metal2. A port bus is the only Metal3 shape on its track,
so the top level can extend it on Metal3 to the cell's left or right edge. The
coordinates below are in the cell's GDS, whose outline runs from -3.03 to
489.03 um in x.

.. list-table::
   :header-rows: 1

   * - Port bus
     - Track, y (um)
     - Drawn from x to x (um)
   * - vss
     - 298.0 to 299.6
     - -2.50 to 479.50
   * - cp
     - 301.0 to 302.6
     - -0.50 to 446.35
   * - inp
     - 304.0 to 305.6
     - 3.50 to 405.55
   * - inn
     - 307.0 to 308.6
     - 4.90 to 403.75
   * - cn
     - 310.0 to 311.6
     - 1.50 to 445.84
   * - vdd
     - 328.0 to 329.6
     - 203.50 to 460.34
   * - pgate
     - 331.0 to 332.6
     - 228.19 to 451.11
   * - ea_out
     - 334.0 to 335.6
     - 325.23 to 378.46
   * - ib_ea
     - 343.0 to 344.6
     - 389.32 to 412.89
   * - enable
     - 349.0 to 350.6
     - 342.44 to 350.05
   * - disable
     - 352.0 to 353.6
     - 404.44 to 471.05

The devices above the buses fill a tier 73 um tall. The resistor bars lie
across its left part in one block, Rb at the bottom, then RL, RE and the eight
base segments, each group left-aligned. Metal2 stubs take every bar's end pads
out to Metal4 lanes beyond the block's ends, so no wire crosses a matched bar,
and the base segments' series jumpers run on Metal3 beside those ends. Right
of the block the MOS devices stand in one band, the PMOS ring with PA and PB,
the NMOS ring with the error amplifier, then the mute switch and its reset.
The Miller capacitor, the zero resistor and the mute capacitor stand in a
second band above them. Both plates of the Miller capacitor come out on its
left, where their drops pass between the PMOS and NMOS rings. Before this
arrangement the bars stood upright and set a tier about 195 um tall, and the
cell measured 492 by 569 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Outline
     - 492.06 by 445.57 um
     - ``make layout``, read from ``build/gds/wa_core.gds``
   * - Area
     - 219,247 um2
     - ``.ci/run`` on a clean clone, with the resistor bars lying across and the
       wiring widened (see "Resistance of the vss grid")
   * - Wiring capacitance
     - 9,113 fF (extracted, capacitance only)
     - same run
   * - DRC errors in the kit's KLayout deck
     - 0
     - same run
   * - LVS
     - match
     - same run
   * - npn13G2 emitters
     - 3,688
     - counted from the schematic

``doc/plots/layout_core.png`` shows the drawn cell. It is drawn from the built GDS
by ``make layout-plot``.

The arrays have no npn13G2 dummies. The first layout tied 168 Nx=1 dummies to
vss, and the extracted operating point then stalled. That stall was later
traced to the unseeded thermal nodes, so the empty end slots (32 of them in the
pair rows) can take dummies again, each of which counts against the emitter
limit below. The extraction also gives each of the 22 resistor bodies a
floating node of its own, which carries 620 fF in total that reaches neither
terminal (read from ``build/extracted/wa_core.spice`` after ``make extract``).

The macro's own rows hold with the redrawn core. Each figure below is one
bench of ``signoff/wakeamp.toml`` at one corner on the extracted blocks, run
with ``signoff sim signoff/wakeamp.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench and corner
     - Redrawn core
     - Upright bars (``.ci/run``)
   * - gain_typ
     - ac, typical
     - 40.00 dB
     - 40.00 dB
   * - pm_bias
     - stab_bias, fast
     - 62.4 deg
     - 62.2 deg
   * - startup
     - startup, slow
     - 16.6 us
     - 16.6 us

The core's own bench
--------------------

``signoff/wa_core.toml`` signs off the drawn core alone, with its one row
pm_core. Its bench ``benches/core_stab.sp`` breaks the auto-bias loop between
the error amplifier's output and the gates of PA and PB with Tian's probe. The
bench sources ib_ea with 5 uA in parallel with 10 Mohm and 20 fF, as wa_bias's
PMOS mirror does, and drives enable and disable through 1 kohm with 10 ns
edges. Each collector is loaded by R1 into a summing node that carries a copy
of the OTA's 3000/4 um input device, and by R2 to a node held at the
collectors' common mode, as the OTA's common-mode loop holds its outputs.
pm_core is 66.0, 70.2 and 62.5 degrees at the typical, slow and fast corners
(extracted core with the resistor bars lying across and the wiring widened,
``.ci/run`` on a clean clone), close to pm_bias in the whole macro (66.0, 70.3
and 61.9 degrees in the same run).

Layout of the OTA
-----------------

You build the drawn OTA with ``make layout``, which runs ``layout/wa_ota.tcl``
in Magic into ``build/gds/wa_ota.gds`` and then adds EXTBlock over its rppd
bars, as for the core. Every device comes from Magic's generators of the kit.
The input pair, the top sources, the sinks, the drive row and the Miller
capacitors lie on or about the cell's axis, a vertical line through the input
pair (x = 0 in the GDS). One horizontal channel of Metal3 buses, one bus for
each net, runs across the cell. The PMOS devices sit above it in one n-well
and drop their strips to the buses on Metal4. The NMOS devices, the capacitors
and the resistors sit below it and raise their lines on Metal2. The sink rows
pass the drive row on Metal4, and the capacitors and the fold shift bar also
rise on Metal4. The bias bank sits under the left capacitor, and its lines
pass under the plate. The script stops, and writes no GDS, when two such lines
of different nets come closer than 0.25 um on one layer, because Magic would
join them without a word.

.. list-table::
   :header-rows: 1

   * - Devices
     - How they are matched
   * - Input pair, 120 fingers of 25/4 um a side
     - Eight rows of 32 fingers. The 30 inner fingers of a row are in ABBA
       order, their drains alternating between fold_p and fold_n, and a dummy
       finger tied to the tail ends each row. Rows 0, 3, 4 and 7 start with
       fold_p and rows 1, 2, 5 and 6 with fold_n, so both sides' centroids
       lie at the array's centre in both axes. inp is joined on top of each
       row and inn below it, each taken out to its own side. A substrate tap
       bar runs between each two rows, out to the column's tap ring, so that
       every part of the pair lies within the 20 um of rule LU.b.
   * - Top sources
     - One row of 26 fingers of 24/12 um on the axis, the drains of the two
       sides in ABBA order (p n n p p n n p p n), the replica's and the tail's
       top source at the ends and a dummy finger beyond each.
   * - Cascodes
     - Four units of two fingers in ABBA order (p n n p) between the
       replica's and the tail's cascodes, a dummy at each end.
   * - Sinks and the sense diode
     - Three rows of ten fingers of 2/12 um, drains p n n p, d n p d and
       n p p n (d for the sense diode), a dummy finger at each end of a row.
   * - Miller capacitors and zero resistors
     - Each capacitor is four 64.52 um MIM units on one Metal5 plate, centred
       150.9 um either side of the axis, its zero resistor between it and the
       input pair.
   * - Sense resistors
     - Four segments of 194.55 um each, interleaved ABCD DCBA twice, with a
       dummy bar tied to vss at each end. LVS merges each chain into one
       778.2 um resistor.
   * - Output drivers and sources
     - drive_p and drive_n side by side on the axis, then the lower halves of
       the stacks and the power-down switches, mirrored. source_p and
       source_n side by side with the source diode between them.

The two halves of each differential net (fold, stage1, out, stack, in, sense
and ref) run on adjacent buses of the same length, and where the devices are
mirrored their lines are too. Each Miller capacitor is four units, in the
schematic as well, because the kit allows at most 5,625 um^2 of MIM in one
device.

The sizes of the output stage (drive, drive_low, the sources, the source
diode, the source reference sink and the Miller zero) are variables at the top
of the script, and each has room for twice today's width. A copy of the script
with every one of them doubled wrote a cell of the same outline that passed
the kit's DRC, and LVS differed only in those sizes (``signoff run
signoff/wa_ota.toml --only drc,lvs``, not committed).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Area (wa_ota.area_um2)
     - 179,137 um2
     - ``.ci/run``, ``signoff run signoff/wa_ota.toml``
   * - Wiring capacitance (wa_ota.wiring_fF)
     - 8,346 fF (extracted, capacitance only)
     - same run
   * - DRC errors in the kit's KLayout deck
     - 0
     - same run
   * - LVS
     - match
     - same run

The wiring on the nets of the two halves, read from
``build/extracted/wa_ota.spice``, is 637 and 642 fF on fold_p and fold_n, 106
and 98 fF on stage1_p and stage1_n, 142 and 133 fF on outp and outn and 2,024
and 2,021 fF on inp and inn. miller_p carries 268 fF against 177 fF on
miller_n, because the bias bank's lines run under the left capacitor, which is
0.4% of the 25 pF. The extraction gives each of the 21 resistor bodies a
floating node, which carries 509 fF in all.

``signoff/wa_ota.toml`` signs off the drawn OTA alone, with its one row
pm_ota_alone. Its bench ``benches/ota_stab.sp`` holds wa_ota only. R1 and R2
are rsil as in the top level, fed from two collector sources through RL, a
500 ohm rsil as in wa_core. The collector current is taken through a copy of
RL from a source of 0.4 V at 27 C, proportional to absolute temperature, so
that RL drops that voltage at every corner, and refp and refn sense the
collectors. ib_ota is 10 uA in parallel with 10 Mohm and 20 fF, as wa_bias's
PMOS mirror feeds it. Enable and disable switch through 1 kohm with 10 ns
edges, each output drives 1 kohm into 2 pF, and Tian's probe breaks the loop
between the drivers and the network, as in stab_ota. The bench is seeded from
``benches/guess_ota.spice``.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_ota_alone
     - Crossover
   * - typical
     - 97.9 deg
     - 850 kHz
   * - slow
     - 109.6 deg
     - 1,184 kHz
   * - fast
     - 90.1 deg
     - 688 kHz

These come from the same run (extracted OTA, with the resized output stage). The planted fault
``sense_resistor_on_wrong_output`` takes the fourth sense resistor to sensep
instead of sensen in the script, and LVS fails on it in the same run. The
macro's circuit fault ``output_parked_low`` adds its two parking switches to
the layout script as well as to the schematic, because the macro's rows now
simulate the extracted OTA.

Layout of the bias cell
-----------------------

``make layout`` also runs ``layout/wa_bias.tcl`` in Magic into
``build/gds/wa_bias.gds`` and adds EXTBlock over its rppd bars, as for the
core. Every device comes from Magic's device generators of the kit. The cell
is one row of devices above 15 Metal3 buses, one for each port and inner net,
and each device drops its terminals to its buses on Metal4. Every bus carries
its net's label in the top cell, and the seven ports are labelled as ports, so
the extracted netlist keeps every inner net that the seed files name.

.. list-table::
   :header-rows: 1

   * - Group
     - Order in the row
     - What it matches
   * - EN buffers
     - at the left end, the three NMOS in their own tap ring, then the three
       PMOS at the end of the n-well
     - nothing
   * - PMOS mirror
     - one row of 20 fingers of 2/2 um, drains in the order ib_ota, ib_ea,
       ib_ota, xmp_ref, xmp_diode, xmp_kick_charge, ib_ota, ib_ea, ib_ota,
       a dummy finger tied off at each end
     - each 4/2 um unit is two fingers about its own drain, with sources
       shared, so the diode, the two ib_ea units and the four ib_ota units
       share one centroid, and xmp_ref sits beside the diode
   * - Constant-gm core
     - dummy, four units of xmn_wide with xmn_ref in the middle (W W R W W),
       dummy, all 4/2 um at a 5 um pitch
     - xmn_ref at the centroid of the wide device
   * - Cascodes
     - dummy, xmn_cascode_ref, xmn_cascode, dummy
     - the two stacked diodes side by side
   * - xr_core
     - one 0.5/46 um rppd bar between two dummy bars tied to vss
     - its own etch and implant edges
   * - Capacitors
     - the 10/10 um and 5/5 um cmim at the right end
     - nothing

Each PMOS unit is now two fingers of 2 um, so the schematic gives xmp_ref,
xmp_diode and xmp_kick_charge ng=2, xmp_ea ng=4 and xmp_ota ng=8, and its
estimated wire loads are gone. The 0.15/40 um leaker has its gate contact cut
to 90% of the gate and taken out at its middle, because the generator's
full-width contact lies closer to the narrow device's contact heads than the
Metal1 spacing allows. The 46 um resistor sets the cell's height, so most of
the bounding box above the device row is empty.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (wa_bias.area_um2), 268.8 by 82.85 um
     - 22,270 um2
   * - Extracted wiring capacitance (wa_bias.wiring_fF)
     - 377 fF
   * - DRC errors in the kit's KLayout deck
     - 0
   * - LVS
     - match

The figures come from ``signoff run signoff/wa_bias.toml -j 2``, which ended
SIGNOFF PASS in 27 s. Of the wiring, 71 fF sits on gate_p, 64 fF on gate_n,
48 fF on kick and 42 fF on cascode_n (read from
``build/extracted/wa_bias.spice``), ten to twenty times the estimated loads
that the schematic carried, because each of these nets runs along a bus the
width of the cell.

The bias cell's own bench
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/wa_bias.toml`` signs off the drawn cell alone with one row,
startup_bias. Its bench ``benches/bias_start.sp`` ramps the supply through
0.5 ohm over 20 us with EN rising with it through 1 kohm, takes EN low from
520 us to 570 us with 10 ns edges, and runs to 800 us. ib_ea flows into a copy
of wa_core's 4/2 um diode and the gates that mirror it there, and ib_ota into
a copy of wa_ota's 4/16 um diode and its five sinks' gates, whose drains go to
vdd. enable and disable each carry 300 fF.

``measure.py bias-start`` takes each current's reference as its mean over
the last 40 us, after the second start, and reports the later of the two times
before EN falls after which a current stays within 1% of its reference. A
current can only settle to a reference that is itself alive, so the script
first checks the drop across xr_core, both over those 40 us and when EN falls.
The constant-gm law sets that drop to n VT ln 4 in weak inversion and more in
moderate inversion, so the script accepts 1 to 2.5 times VT ln 4 at the
corner's temperature, while the zero-current state leaves well under a
millivolt. Outside that window, or with a current out of its band, the script
prints 520 us as a lower bound, past the 500 us limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup_bias
     - Drop across xr_core
     - ib_ea, ib_ota
   * - typical
     - 18.47 us
     - 58.27 mV, 1.62 VT ln 4
     - 5.03 uA, 9.93 uA
   * - slow
     - 18.76 us
     - 42.09 mV, 1.51 VT ln 4
     - 3.33 uA, 6.58 uA
   * - fast
     - 18.30 us
     - 75.77 mV, 1.77 VT ln 4
     - 7.21 uA, 14.20 uA

The table comes from ``signoff sim signoff/wa_bias.toml bias_start --corner
typical,slow,fast -j 2`` on the extracted cell, whose three figures the
sign-off run repeated. The bias follows the supply ramp, so each figure is set
by the 20 us ramp.

The kick is needed only at the slow corner. With the kick's gate strapped to
enable, so that it never fires, the bias still left the zero-current state
through leakage at the typical corner (20.9 us on the ramp, 78 us after the
toggle) and at the fast corner (18.3 us and 3.1 us), and stayed dead only at
the slow corner (``signoff sim signoff/wa_bias.toml bias_start`` in a patched
scratch copy, extracted cell). Such a fault is caught at the slow corner
alone. The planted fault ``bias_kick_on_gate_p`` instead takes the kick's
drain to gate_p, in the schematic and the layout. The kick then holds the
PMOS gates up, so the mirror stays off and the kick node never charges. The
bias stays at zero current after the toggle at every corner, and from the
ramp on at the typical and slow corners, while at the fast corner leakage
starts it on the ramp all the same (same kind of run). The row gives
520 us at every corner, and the sign-off's faults check catches it. The
layout fault ``mirror_unit_on_wrong_output`` draws the second ib_ea unit's
drain to the ib_ota bus, and LVS reports xmp_ea at 4 um and xmp_ota at 20 um.

Layout of the macro
-------------------

``make layout`` runs ``layout/wakeamp.tcl`` in Magic last. It reads the three
built blocks from their GDS, places them, draws R1 and R2, the wiring between
the blocks, the supply grid and the pins, and writes
``build/gds/wakeamp.gds`` and the LEF abstract ``build/lef/wakeamp.lef``.
Every port of a block is a Metal3 bus that runs free of other Metal3 to both
edges of the block, so the top level takes a port out by running its bus on
Metal3 to a vertical line beside the block. The script claims each wire it
paints and stops on a wire of another net that comes within 0.3 um on the same
layer, because Magic would join the two silently. No tool routes a wire.

.. list-table::
   :header-rows: 1

   * - Part
     - Lower left corner
     - Size
   * - wa_core
     - (5.0, 12.0) um
     - 492.3 by 445.6 um
   * - channel between core and OTA
     - (500.3, 12.0) um
     - 30 um wide, nine vertical Metal4 lines
   * - wa_ota
     - (530.3, 7.3) um
     - 524.1 by 341.8 um
   * - feedback network, above the OTA's left half
     - (543.9, 351.8) um
     - 172.5 by 152 um
   * - wa_bias, above the OTA's right half
     - (749.4, 377.6) um
     - 268.8 by 82.8 um
   * - whole macro
     - (0, 0)
     - 1074.4 by 516.0 um

The core sits at the left, with the loop inputs on the left edge at the height
of its inp and inn buses, just above the pair. The OTA sits at the right, with
the outputs on the right edge, opposite the inputs. The channel carries cp,
cn, ib_ea, ib_ota, enable, disable, vdd, vss and the core's ea_out and pgate,
which the top level joins. The OTA is placed so that its own channel of buses
lies below the core's buses, and the bias cell so that its buses lie above
them, so that no two stubs that enter the channel share a Metal3 track. The
OTA's input pair then reaches to 7.3 um above the bottom edge, under the
TopMetal1 bars of the supply grid, which pass over its lower metals. en
leaves the bias cell at its left end and runs up to the top edge. The input
stubs are equal in length, and so are the output stubs and the Metal4 lines
beyond the OTA that join each output to its sense input.

The feedback network stands above the OTA's left half. Each R2 is a chain of
14 rsil bars of 2/137.7 um, and each R1 one bar of 2/142.3 um. The 28 R2 bars
alternate in ABBA order about the two R1 bars in the middle, with a dummy bar
tied to vss at each end, so that both sides share one centroid. Each chain's
inner end meets its R1 on a summing line along the bottom, which runs right to
a column of the OTA that holds no Metal4 and drops straight onto the OTA's
inn or inp bus. The outer R2 ends drop onto outp and outn the same way. R1's
outer ends stack up to lines above the network, which meet TopMetal1 lines
6 um wide down the channel, and these turn into the core and tap the cp and cn
buses between its last two slot straps (see "Resistance of the vss grid"
below for why there). The schematic keeps each R2
as one 1944.5 um bar. Each joint of the chain adds the bar's two end terms,
2 x 4.5 ohm um over the bar's width at 7 ohm per square, or 1.286 um of bar, so
the 14 segments are each 1/14 of the bar less 13 such joints. The chain then
has the bar's resistance, 6,743.5 ohm against 6,742.9 ohm (ngspice operating
point of the kit's rsil at the typical corner, one bar against the chain), and
LVS merges it to 1,927.8 um, 0.86% under the bar's length and within LVS's 1%.

The supply grid is a set of TopMetal2 stripes that run from the bottom edge to
the top edge, where each stripe's ends are pins, and TopMetal1 bars along both
edges that join the stripes of each net.

.. list-table::
   :header-rows: 1

   * - Stripe
     - Net
     - Tied down to
   * - four 10 um stripes over slots 2, 6, 11 and 15 of the array
     - vss
     - a Metal5 mesh of 16 rows, 4 um wide at a 20 um pitch, which meets the
       core's Metal4 straps over every slot
   * - 10 um stripe over RE's vss head, at the core's left edge
     - vss
     - a TopMetal1 plate on RE's vss head, so that QB's current returns
       straight to the pins
   * - 6 um stripe beside the core's resistor block
     - vdd
     - the core's vdd bus, beside RL's drops, which carry the pair's current
   * - two 4 um stripes over the channel
     - vss, vdd
     - the channel's supply lines, every 60 um
   * - two 4 um stripes over the middle of the OTA
     - vss, vdd
     - the OTA's vss and vdd buses, in gaps of their Metal4 and clear of the
       Miller capacitors
   * - two 4 um stripes beyond the output lines
     - vss, vdd
     - the right ends of the OTA's vss and vdd buses

The core's vss bus is strapped on Metal4 to the array's upper bar at every
slot in the core's own layout. The resistance of the vss grid, of the
collector paths and of QB's emitter wiring, and their effect on the gain, are
given below.

en reaches only the two small gates of the EN buffer, 0.195 um2 in all, which
the bias cell joins to its en bus on Metal4. Its first route, a Metal4 line
from the bias cell's right end to the top edge, failed the kit's antenna rule
Ant.b at a ratio of 728 against 200. The route now leaves from the bias cell's
left end on Metal3 and runs to the edge on Metal2, which charges no gate while
it is etched, and ``make antenna`` finds no violation on the whole macro.

The schematic of the top level carried estimated wire loads, 30 fF on each
summing node and 50 fF on each output. They are gone, because the drawn top
cell's schematic may hold only what is drawn, and LVS refuses an ideal
capacitor. The macro's other rows (``signoff/wakeamp.toml``) still simulate
the top level from its schematic with the three blocks extracted, so the drawn
top level is simulated by gain_macro alone. Without the loads, ac at the
typical corner gives 40.0002 dB and a response of 0.169493 dB, against
0.169475 dB with them (``signoff sim signoff/wakeamp.toml ac --corner typical
--samples 0``, extracted blocks). The drawn top level adds 30 fF to each
summing node, where the estimate was 30 fF, 25 and 26 fF to the outputs,
where it was 50 fF, 8 fF to each input, and 260 and 320 fF to cp and cn, most
of it on R1's TopMetal1 lines (capacitance of each net in the flat netlist of
the macro against the blocks' own, ``build/extracted`` after ``make
extract``). gain_macro gives 40.001, 39.991 and 40.137 dB at the typical, slow
and fast corners, against 40.000, 40.000 and 40.124 dB from ac with the
schematic top level (``.ci/run``).

The whole macro's own configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/wakeamp_macro.toml`` lists only the top cell wakeamp, with its GDS
and its LEF. Its LVS flattens the layout and takes the blocks' subcircuits
from ``cells/wakeamp.spice``, which includes the blocks' files, and its one
row gain_macro simulates the flat extracted macro. The bench
``benches/macro_ac.sp`` is ac.sp with the drawn macro in place of the
schematic top level, with the same dummy loop, calibration network and load.
It holds the macro one level down, in a subcircuit of the bench, because the
sign-off rewrites a name under a listed cell's instance as a path of the
schematic (``xdut.x566.t`` became ``xdut.x566_t``), and the thermal nodes of
the npn13G2 would then go unseeded. ``benches/guess_macro.spice`` seeds the
schematic's nets by their flat names (``xopen_xcore_bias``) and the thermal
node of every npn13G2 of the flat netlist. It leaves out the six joints of the
replica base resistors, which LVS merges, so the flat netlist lacks them.
Without the seed, the operating point took 9 minutes of gmin stepping at the
typical corner.

The planted layout fault ``summing_lines_crossed`` drops each summing line
onto the other input of the OTA, so each side's R1 and R2 meet at the wrong
input and the OTA's loop turns positive. LVS catches it.

Spread of the gain
------------------

gain_mismatch holds the gain at 10 kHz between 39.5 and 40.5 dB over 20
fixed-seed mismatch samples. The first cut's samples spread from 39.79 to
40.30 dB with a sigma of 0.124 dB (ac bench, schematic). The kit gives every
npn13G2 instance its own 10% area error, whatever its Nx. To find which
devices set the spread, each group was run alone, with the instance parameter
``mm_ok=0`` on every other device (20 samples, typical, ac bench, schematic,
scratch copies). The analytic column takes the gain error as
dP - 1.486 dA + 0.486 dB for the mean area errors of the pair, QA and QB.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma
     - Share
     - Analytic
   * - QA, 128 x Nx=1
     - 0.109 dB
     - 68%
     - 0.113 dB
   * - Pair, 2 x 128 x Nx=10
     - 0.054 dB
     - 17%
     - 0.054 dB
   * - QB, 100 x Nx=10
     - 0.043 dB
     - 11%
     - 0.042 dB
   * - PA against PB
     - 0.026 dB
     - 4%
     - 0.02 to 0.03 dB
   * - RE, RL, R1 and R2, error amplifier, OTA and the rest
     - 0.005 dB or less each
     - under 0.3% together
     -
   * - Root sum of squares
     - 0.132 dB
     -
     - 0.134 dB

The root sum of squares gives back the whole run (0.124 dB) within the error
of a sigma taken from 20 samples, about 16%. The error amplifier's offset only
moves VCB of QB and VSD of PB, so it does not move the gain.

QA's share falls only with the number of its instances, and at a fixed pair
current the replica branch must then grow as a whole. A trial doubled it (QA
256 x Nx=1, QB 200 x Nx=10, 160 uA, PA and PB 400/2 um, RE halved and the
Miller capacitor raised to 6 pF to keep the loop's margin). The sigma fell to
0.079 dB with every other row still met, at 0.18 mW more. The drawn trial
core then failed DRC, because it held 4,816 npn13G2 emitters against the
4,000 per chip that the SG13G2 Layout Rules recommend (section 6.1.3, rule
npn13G2.bR). The emitter count is QA x (1 + N + 2M), so any larger QA costs
emitters, and the best split within 4,000 emitters is estimated at only 16%
below the first cut's sigma while it takes the whole chip's budget. The core
therefore keeps the first cut's sizes, and gain_mismatch keeps its 0.2 dB of
margin. Note that the macro's 3,688 emitters leave only 312 for the rest of
the radio chip.

Start-up check
--------------

The startup bench ramps the supply over 20 us with EN high, takes EN low from
520 us to 570 us, and runs to 800 us. The reference current is the average
over the last 40 us, after the second start. The auto-bias loop sets the drop
across RE to VT ln N with N = 1000/128, so that drop shows the working state
whatever the corner. ``measure.py startup`` reports the later of two times
before EN falls, when the supply current stays within 1% of the reference and
when the drop stays within 5% of VT ln N at the corner's temperature. When
either is still outside its band at 520 us or after the toggle, the macro
never reached its working state, and the script prints 520 us, the end of the
ramp's window, as a lower bound. That figure lies past the row's 500 us, so
the row fails with a value, and standard error says why.
The 5% covers the model's emission coefficient of 1.018 and QA's base-current
shortfall. The toggle alone would not catch a dead start, because a start-up
that is broken at the ramp is broken at the toggle too.

Two planted faults guard the check, each drawn in the layout as well as the
schematic. ``start_injector_into_wide`` takes the injector's drain to QB's
collector in place of QA's. The injector then lifts QB's collector, the error
amplifier holds PA and PB off, and the loop stays at zero current. The drop
after the toggle stays under 0.05 mV at every corner, and through the supply
ramp at the typical and slow corners too (extracted core with the collector
mute, the startup bench in a scratch copy of the patched netlist). It replaced
a fault that strapped the injector's gate to enable, whose dead state drifted
until leakage began to start the loop about 130 us into the typical corner's
run, where ngspice stopped on a time step too small once the collector mute
was in. ``start_sense_sink_swapped`` swaps the sizes of the start-up's sense
and sink, so the injector never turns off, and the drop then sits 7 to 10%
above VT ln N at every corner (same run). Both faults are caught by the
startup row in the sign-off's faults check. Sizing alone cannot keep this start-up from firing, because
the sense carries nothing in the zero-current state, where pgate sits at vdd.
A minimum-width injector (0.15/2 um) still started every corner within 20 us
(schematic, scratch copy).

Schematic against extracted blocks
----------------------------------

The table gives each row's worst figure over the typical, slow and fast
corners twice. Both columns come from sources older than the present layout,
before wa_ota's input pair was drawn in eight tapped rows. The extracted
column comes from a ``.ci/run`` on a clean clone, where every row simulates
the extracted wa_core, wa_ota and wa_bias. The schematic column comes from
``signoff sim`` with ``--schematic`` on the same sources, with every bench of
``signoff/wakeamp.toml`` and 20 samples, and with the one bench of each
block's own configuration. The gain_mismatch samples differ more than the
other rows, because the extracted netlists hold their devices in another
order, so each fixed seed draws other mismatch values.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted blocks
   * - gain_typ
     - 40.000 dB
     - 40.000 dB
   * - gain_max, gain_min
     - 40.000 to 40.124 dB
     - 40.000 to 40.125 dB
   * - gain_mismatch, 20 samples
     - 39.726 to 40.283 dB
     - 39.699 to 40.161 dB
   * - response
     - 0.215 dB
     - 0.213 dB
   * - noise
     - 1.081 nV/rtHz
     - 1.081 nV/rtHz
   * - power_on
     - 2.496 mW
     - 2.496 mW
   * - power_down
     - 0.382 uA
     - 0.367 uA
   * - wake
     - 2.9e-6 %
     - 3.6e-6 %
   * - startup
     - 17.5 us
     - 16.6 us
   * - function_typ
     - 40.008 dB
     - 40.008 dB
   * - function
     - 40.008 to 40.132 dB
     - 40.008 to 40.132 dB
   * - hd3 (stretch)
     - -91.61 dBc
     - -91.51 dBc
   * - pm_ota
     - 90.8 deg
     - 88.2 deg
   * - pm_cmfb
     - 74.7 deg
     - 69.1 deg
   * - pm_bias
     - 62.9 deg
     - 62.2 deg
   * - model
     - 0.109 dB
     - 0.109 dB
   * - pm_core (wa_core alone)
     - 63.5 deg
     - 62.7 deg
   * - pm_ota_alone (wa_ota alone)
     - 92.0 deg
     - 90.3 deg
   * - startup_bias (wa_bias alone)
     - 19.0 us
     - 18.8 us

The extracted wiring moves the loops most. The OTA's wiring takes 2.6 degrees
from pm_ota and 5.6 degrees from pm_cmfb, and 1.7 degrees from pm_ota_alone.
The gain, noise and HD3 move by no more than 0.001 dB, 0.001 nV/rtHz and
0.1 dB, apart from the mismatch draw. The startup figure falls by 0.9 us with
the extracted blocks.

gain_mismatch is met with 0.199 dB to spare at its worst sample (sample 11,
39.699 dB, extracted blocks). Before wa_ota and wa_bias were drawn, the same
row was met by only 0.008 dB at sample 18 (40.492 dB), so every draw since has
been read again. With the three extracted blocks and the OTA's resized output
stage, before the collector mute, the 20 samples spread from 39.757 to 40.228
dB (``signoff sim signoff/wakeamp.toml ac --samples 20``), and with the mute
from 39.699 to 40.161 dB. No device group was split out again, because no
sample left the window.

Start transient
---------------

When EN rises, the core and wa_ota start together. The core's collectors fall
about 0.4 V from vdd to their working level within about 1.5 us, while wa_ota
is still bringing up its bias and its output drivers. With a 1 mV, 10 kHz EMF
already present, the output first showed a spike that a modulator starting
with EN would see. The core now holds its collectors together until wa_ota
has closed its loop, and lets the signal in slowly after that.

How the spike arose
~~~~~~~~~~~~~~~~~~~

The mechanism was traced in scratch copies of ``benches/wake.sp`` cut to
160 us with a 0.05 us step, which saved the inner nodes (``signoff sim`` of a
scratch configuration on the core as drawn before the mute, wa_core and
wa_bias extracted, wa_ota schematic).

- At the typical corner the error amplifier slews pgate down while QB is still
  saturated, so pgate dips to 0.686 V against its final 0.724 V and the
  collectors fall to 0.632 V at 21.55 us, 0.17 V below their final 0.807 V.
  Through R1 and R2 they pull wa_ota's outputs down from vdd, and the Miller
  capacitors pull stage1_p and stage1_n to -0.12 V, so the output drivers are
  off. The first stage meanwhile integrates the differential input on the
  Miller capacitors. The two stage-1 nodes are 83 mV apart at 21.75 us, and
  the output reaches -31 mV where the settled waveform is +26 mV.
- At the slow corner wa_ota's bias comes up later, and its stage-1 nodes are
  still at 0.09 V when the collectors fall, between 21.5 us and 22.7 us, to
  0.706 V against their final 0.839 V. The stage-1 nodes are 184 mV apart at
  22.5 us, and the output swings to -53 mV and then to +100 mV at 23.2 us.
- At the fast corner the collectors fall at 21.0 us to 0.764 V against
  0.839 V, the stage-1 nodes reach -0.05 V, and the output leaves the band
  between zero and the settled waveform by 16 mV.

The spike depends on the EMF's phase at EN, because the first stage winds up
on the integral of the input. The wake bench starts the EMF at zero phase,
which is a mild case. wa_ota's own start winds up too: with the core settled
first and wa_ota's enable and disable held off until 30 us by ideal scratch
sources, the output still left the band by 20 to 23 mV at some phase.
Softening the core's start therefore could not remove the spike, and the
design failures keep the attempts.

The collector mute
~~~~~~~~~~~~~~~~~~

A PMOS of 800/0.13 um (``xmute_switch``) shorts cp to cn from EN on. Its gate
(``mute``) is reset to vss in power-down and is charged after EN by a copy of
PA at 1/800 of its size, about 0.1 uA, into 2.5 pF. The copy carries
nothing until the auto-bias loop runs, so the ramp follows the core's start at
every corner. The core and wa_ota therefore start on common mode alone, and
the signal fades in as the gate passes the collector level less the PMOS
threshold, between about 8 us and 17 us after EN. The switch is wide because
the collectors leave it only about 0.3 V of overdrive at the slow corner, and
any signal that leaks through still winds up wa_ota. In scratch copies with
the devices added to the extracted core, a switch of 100/0.13 um still left
28.6 mV outside the band at the slow corner, and one of 400/0.13 um 6.0 mV.

The devices are drawn in their own n-well and substrate ring right of the
Miller capacitor, with the 2.5 pF cmim above them, and the gate is labelled
``mute`` on its own bus.

You read the spike with ``measure.py wake-start``, which the wake bench runs
and which gates nothing. It repeats the last whole cycle of the record back
in time as the settled waveform. A clean start only scales the signal up, so
the output stays between zero and the settled waveform, and ``spike_mv`` is
the largest distance of the output outside that band.
``spike_departure_mv`` is the largest distance from the settled waveform once
the output has moved by 1 mV, which also holds the signal that has not faded
in yet. ``spike_quiet_us`` is the time from EN after which the output stays
within 1 mV of the settled waveform.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - spike_mv, before
     - 31.6 mV
     - 81.8 mV
     - 16.2 mV
   * - spike_mv, with the mute
     - 0.26 mV
     - 0.78 mV
     - 0.06 mV
   * - spike_mv, ``.ci/run``
     - 1.81 mV
     - 1.66 mV
     - 1.85 mV
   * - spike_departure_mv, before
     - 57.4 mV
     - 81.8 mV
     - 42.1 mV
   * - spike_departure_mv, with the mute
     - 26.3 mV
     - 24.5 mV
     - 28.0 mV
   * - spike_quiet_us, before
     - 3.2 us
     - 4.6 us
     - 2.7 us
   * - spike_quiet_us, with the mute
     - 16.7 us
     - 16.3 us
     - 16.4 us
   * - spike_quiet_us, ``.ci/run``
     - 16.6 us
     - 16.2 us
     - 16.4 us
   * - Worst spike_mv over four EMF phases, before
     - 98.6 mV
     - 139.2 mV
     - 56.3 mV
   * - Worst spike_mv over four EMF phases, with the mute
     - 1.0 mV
     - 4.2 mV
     - 0.2 mV

The wake-bench rows come from ``measure.py wake-start`` on the wake bench of
``signoff sim signoff/wakeamp.toml ac noise supply wake startup stab_ota
stab_cmfb stab_bias --corner typical,slow,fast --samples 0 -j 2``, run before
and after the change with ngspice's KLU solver added to the options of
``[spice]`` (wa_core and wa_bias extracted, wa_ota schematic). The run before
the change predates the wake-start subcommand, so it was applied to that
run's ``wake.dat`` files afterwards. The phase rows come from the scratch deck
above with the EMF started at 0, 45, 90 and 135 degrees, the same netlists,
and the extracted core before and after the change. The ``.ci/run`` rows come
from the wake bench with every block extracted and the OTA's resized output
stage. There the largest excursion lies about 8 ns after the EN edge, a
glitch of 1.7 to 1.8 mV that comes before the mute could act, and none
follows.

What the mute costs
~~~~~~~~~~~~~~~~~~~

The other figures of the two runs agree within 0.001 dB on gain and
response, 0.0001 nV/rtHz on noise, 0.01 us on start-up and 0.003 degrees on
pm_cmfb, and the wake error stays under 3e-6 %. The noise bench ran without
KLU in both, because KLU stops ngspice's noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the mute
   * - power_down, typical, slow, fast
     - 0.011, 0.001, 0.263 uA
     - 0.022, 0.003, 0.332 uA
   * - pm_bias, typical, slow, fast
     - 66.60, 70.73, 62.62 deg
     - 66.27, 70.44, 62.25 deg
   * - pm_ota, typical, slow, fast
     - 83.61, 87.39, 78.82 deg
     - 83.49, 87.30, 78.69 deg
   * - pm_core (wa_core alone), typical, slow, fast
     - 66.6, 70.7, 63.0 deg
     - 66.2, 70.4, 62.7 deg
   * - wa_core.area_um2
     - 278,718 um2
     - 280,194 um2
   * - wa_core.wiring_fF
     - 6,835 fF
     - 7,892 fF
   * - Time from EN until the output stays within 1 mV of its settled waveform
     - 2.7 to 4.6 us
     - 16.3 to 16.7 us

The power-down current rises because the closed switch holds its gate at vss
against collectors at vdd, and its gate current then flows to the reset. With
the switch's gate tied to vdd in a scratch copy of the supply bench, the fast
corner read 0.263 uA again. The pm_core figures and the layout figures come
from ``signoff run signoff/wa_core.toml -j 2``, which ended SIGNOFF PASS in
2 min 49 s with its layout fault caught. ``signoff run signoff/wa_bias.toml
-j 2`` ended SIGNOFF PASS in 27 s on the unchanged bias cell. The whole
sign-off of the macro, ``signoff run signoff/wakeamp.toml -j 2`` without KLU,
ended SIGNOFF PASS in 17 min 21 s with all four of its planted faults caught.
Its gain_mismatch samples spread from 39.70 to 40.16 dB, another draw than
the 39.79 to 40.49 dB before, because the extracted core numbers its devices
anew and each fixed seed then falls on other devices.

The model now times the mute's release in its core deck and takes the later
of that release and the blocks' own start. Its wake-up moved from 3.9 to
5.6 us to 20.7 to 21.6 us, against the 16.3 to 16.7 us after which the wake
bench's output stays within 1 mV of its settled waveform. The model waits
until the 0.5 mV that 1 uA gives across the collectors is within 1% of its
final value, and why that comes 4 to 5 us later than the transistors' figure
has not been traced. The model row still holds with at most 0.106 dB of error (``signoff
sim`` of the model bench at the three corners, in a copy of
``signoff/wakeamp.toml`` without KLU).

Run time of the sign-off
------------------------

In the ``.ci/run`` before wa_ota and wa_bias were drawn, the wake bench took
114 s at the typical corner, 138 s at the slow corner and 457 s at the fast
one. Run alone on this machine, the wake deck of that time made the same
number of steps at both ends (4,447 time points and 13,455 Newton iterations
at the typical corner, 4,415 and 13,341 at the fast corner), but took 58 s
against 282 s. Over the first 200 us, ngspice's ``rusage`` gave 7.9 s of
device evaluation and 2.2 s of LU factorisation at the typical corner, against
9.3 s and 34.5 s at the fast corner, so the time went into the factorisation.
A run with subnormal numbers flushed to zero was no faster, which leaves
fill-in. The Sparse solver fixes its pivot order at its first factorisation,
from the values then in the matrix, and only the fast corner's log shows,
during the first operating-point iterations, that ngspice's temperature
limiting function received NaN. The same 200 us took 7.0 s at the fast
corner and 7.2 s at the typical corner with the KLU solver, which orders the
matrix by its structure alone. The slowdown also comes and goes with the
netlist: once wa_bias was extracted, the fast corner's wake run took 78 s with
Sparse, while stab_bias at the typical corner took 86 s against 11 s at the
slow corner.

The decks of the long transients (wake, startup, supply and bias_start, and
the records wake_cycles and power_down) therefore select KLU with
``.options klu``, and no tolerance changed. The small-signal and noise benches
keep Sparse, because KLU has no noise analysis and, on the schematic netlists,
ran out of memory in the operating point after the seeding transient. Over the
nine benches of the macro at the three corners, every printed figure came out
the same with either solver, apart from offset_mv (under 1e-6 mV) and
settle_err_pct (under 1e-5 %).

With KLU, the wake bench's operating point at the slow corner, taken with EN
low, needs ngspice's transient fallback after Newton, gmin and source
stepping fail, and the sign-off notes that a node may float. It does: in
power-down the QB collector (wide) and the Miller zero node sit between two
devices that are both off, so their level is set by leakage alone. The
fallback leaves them at 0.64 V, where Sparse's Newton put them at 0.05 V
(``print all`` of both operating points). The wake row is read 1 ms after EN,
long after EN has driven both nodes.

``make signoff`` runs the five configurations side by side and prints each
one's log when all have ended. The configuration of the macro's rows runs at
the normal priority and the other four at a lower one, so that they fill the
cores that its long runs leave idle. On a clean clone with eight cores and an
empty HOME, ``.ci/run`` took 17 min 53 s in all and 98 min of CPU time, and
pytest counted 65 s for the tests after the blocks and the whole macro were
extracted side by side. The macro's rows took 653 s and its four planted
faults 220 s, and the drawn macro's DRC, extraction and LVS took 385 to 443 s
each at the lower priority. A machine with two cores therefore needs at least
49 minutes. An earlier ``.ci/run``, on the sources before wa_ota's input pair
was drawn in eight tapped rows, took 17 min 8 s and 88 min of CPU time.
Before the whole macro was drawn, ``.ci/run`` took 9 min 51 s and 46 min of
CPU time, and the records below were run on its sources.

Crossings outside the corners
-----------------------------

The locked corners pair each process with its own passive corner. You run the
crossings with ``make crossings``, which CI does not run. It runs the shortest
bench of each block (stab_bias for wa_core, stab_ota and stab_cmfb for wa_ota
in the macro, startup for wa_bias in the macro), each block's own bench
(ota_stab and bias_start), and the supply, noise and wake benches at the seven
extra corners of ``benches/crossing_corners.toml``, all at 1.14 V. The
crossing configurations ``benches/crossings.toml``, ``crossings_ota.toml``
and ``crossings_bias.toml`` each include a sign-off configuration and these
corners, so no bench is written twice. The figures below come from one run of
``make crossings CROSSING_JOBS=5`` on the three extracted blocks, after the
collector mute and the output stage's resize. That run solved every bench
with KLU, which the small-signal and noise benches have since given back to
Sparse, with the same figures at the three corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_bias
     - pm_ota
     - pm_cmfb
     - pm_ota_alone
   * - ss, bcs, -40 C
     - 64.2 deg
     - 93.2 deg
     - 61.1 deg
     - 100.1 deg
   * - ss, bcs, 85 C
     - 62.8 deg
     - 88.0 deg
     - 78.4 deg
     - 89.7 deg
   * - ff, wcs, -40 C
     - 69.7 deg
     - 97.6 deg
     - 67.7 deg
     - 110.2 deg
   * - ff, wcs, 85 C
     - 68.2 deg
     - 92.8 deg
     - 81.5 deg
     - 97.1 deg
   * - ss, wcs, 85 C
     - 68.2 deg
     - 92.5 deg
     - 81.8 deg
     - 96.4 deg
   * - ff, bcs, -40 C
     - 63.2 deg
     - 93.7 deg
     - 59.4 deg
     - 100.4 deg
   * - ff, bcs, 85 C
     - 62.5 deg
     - 87.9 deg
     - 78.2 deg
     - 90.1 deg

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup
     - startup_bias
     - power-down
     - enabled
     - noise
   * - ss, bcs, -40 C
     - 15.7 us
     - 18.9 us
     - 0.005 uA
     - 2.64 mW
     - 0.749 nV/rtHz
   * - ss, bcs, 85 C
     - 18.6 us
     - 19.4 us
     - 0.043 uA
     - 2.89 mW
     - 1.110 nV/rtHz
   * - ff, wcs, -40 C
     - 17.2 us
     - 18.3 us
     - 0.025 uA
     - 1.95 mW
     - 0.853 nV/rtHz
   * - ff, wcs, 85 C
     - 17.1 us
     - 18.4 us
     - 0.320 uA
     - 2.07 mW
     - 1.303 nV/rtHz
   * - ss, wcs, 85 C
     - 17.7 us
     - 18.9 us
     - 0.043 uA
     - 2.06 mW
     - 1.314 nV/rtHz
   * - ff, bcs, -40 C
     - 17.0 us
     - 18.5 us
     - 0.025 uA
     - 2.65 mW
     - 0.742 nV/rtHz
   * - ff, bcs, 85 C
     - 16.2 us
     - 18.8 us
     - 0.320 uA
     - 2.92 mW
     - 1.090 nV/rtHz

.. list-table::
   :header-rows: 1

   * - Crossing
     - wake gain
     - HD3
     - wake error
     - output outside its band after EN
   * - ss, bcs, -40 C
     - 40.31 dB
     - -92.5 dBc
     - 8.7e-07 %
     - 1.70 mV
   * - ss, bcs, 85 C
     - 40.11 dB
     - -104.2 dBc
     - 5.5e-07 %
     - 1.71 mV
   * - ff, wcs, -40 C
     - 40.01 dB
     - -92.3 dBc
     - 2.6e-06 %
     - 1.59 mV
   * - ff, wcs, 85 C
     - 39.36 dB
     - -106.3 dBc
     - 4.3e-06 %
     - 1.47 mV
   * - ss, wcs, 85 C
     - 39.36 dB
     - -105.7 dBc
     - 4.5e-08 %
     - 1.62 mV
   * - ff, bcs, -40 C
     - 40.31 dB
     - -93.2 dBc
     - 1.8e-06 %
     - 1.68 mV
   * - ff, bcs, 85 C
     - 40.12 dB
     - -103.4 dBc
     - 1.6e-06 %
     - 1.56 mV

Every figure meets its row. The lowest margin is pm_cmfb's 59.4 degrees at
ff, bcs and -40 C, where the common-mode loop crosses over at 696 kHz, 4.4
degrees above the row (61.9 degrees before the output stage's resize). The
lowest gain, 39.36 dB, comes with wcs passives at 85 C, 0.64 dB below the
typical gain and inside the 1 dB that the specification allows at every
corner. The worst noise, 1.314 nV/rtHz, comes with slow transistors and wcs
passives at 85 C. The output leaves its band after EN by at most 1.71 mV, at
the EN edge itself. Note that ``signoff sim --corner`` judges every row at the
corners it names, so it prints function_typ, a row of the typical corner only,
as missed at the two crossings with the lowest gain.

The model
---------

``model/wakeamp.py`` is the behavioural model of the macro. It reads a JSON
file of parameters for one corner and prints its figures, each named as the
model's (``python3 model/wakeamp.py parameters.json``). It works through the
signal path in the order of the circuit.

- The replica loop sets n VT ln(N Ic_A / Ic_B) = I_E RE, with QA short of its
  current by the base currents of the pair and both replicas, (2M + 2)/beta.
  n is the emission coefficient of npn13G2, 1.018 in the kit's card.
- Each pair side carries M times QA's current, and its gm is Ic / n VT,
  degenerated by a series resistance re.
- The loop (1 ohm, 1 mH) drives the differential input impedance, Rb against
  r_pi on each side, and the gain bench's Rcal and Ccal are modelled as drawn.
- The collectors are a Thevenin source of gm RL times the input, with RL and
  one pole, into the second stage, whose gain is -R2 / (RL + R1) T / (1 + T).
  T is the OTA's open-loop gain, with two poles, times (RL + R1) /
  (RL + R1 + R2).
- Noise is referred to the loop EMF from the loop's resistance, the pair's
  collector shot noise and base resistance, the base shot noise and Rb
  (through half the loop impedance), RL, R1, R2 and the OTA's input noise.
- HD3 adds the pair's term, (v / n VT)^2 / 96 for a grounded-emitter pair,
  to the second stage's term, which is scaled as a cubic from its value at
  100 mV. The two terms are taken in antiphase before the OTA's loop, which
  turns the stage's term by the phase of 1 / (1 + T) at 30 kHz, so they meet
  at about 100 degrees.
- The wake-up is the bias start, then the core's start, then the second
  stage's start or the settling of its loop, whichever is slower, unless the
  collector mute lets the signal in later still.

With ideal devices (infinite beta and OTA gain, no re) the model's gain is the
resistor ratio 10 ln N RL / RE R2 / (R1 + RL), which ``tests/test_model.py``
checks together with known answers for the replica current, the stage gain,
each noise term, HD3 and the wake-up, and with missing and garbled parameter
files, which must fail.

Parameters from block simulations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench of ``signoff/wakeamp.toml`` runs ``model/characterise.py``
at each corner. It simulates the blocks through the sign-off's header and
netlist (every block extracted), fits the
parameters, writes them to ``parameters.json`` in the run folder, and runs the
macro's own gain bench, ``benches/ac.sp``, at the same corner. It prints the
model's figures, ``transistor_gain_db`` and ``gain_err_db``, the distance
between the two gains at 10 kHz. It exits non-zero when a simulation, a
measurement or a parameter fails.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Parameters
   * - ``benches/model_passives.sp``
     - RL, Rb and RE as drawn in the core's netlist, R1 and R2 as drawn in
       ``cells/wakeamp.spice``
     - each resistance at its working current
   * - ``benches/model_core.sp``
     - wa_core, as in its own bench, with the loop driven by an EMF and R1 into
       AC ground
     - beta from the drops across RL and Rb, re from the transconductance at
       10 kHz, the collector pole from the phase at 1 MHz, the auto-bias loop's
       crossover, the core's start in the seeding transient, and the release
       of the collector mute, timed by 1 uA drawn across the collectors in
       that transient until their voltage is within 1% of its final value
   * - ``benches/model_ota.sp``
     - wa_bias and wa_ota, the loop closed for DC only through noiseless
       inductors and resistors
     - the open-loop gain, its first pole from the gain at 10 kHz, the
       frequency where the phase beyond the first pole reaches 45 degrees, and
       the input noise at 10 kHz
   * - ``benches/model_stage.sp``
     - wa_bias, wa_ota, R1, R2 and RL, driven by a clean 10 kHz collector
       current
     - HD3 of the second stage at 100 mV peak
   * - ``benches/model_start.sp``
     - wa_bias and wa_ota from EN
     - the start of the bias currents and of the output common mode

The resistor geometry is read from the netlists themselves, so a resistor
drawn at another length moves the model too. The emission coefficient and the
base resistance of a pair side (rbx + rbi of the kit's card at Nx = 10, over
128 instances, 0.095 ohm) are constants of the kit's npn13G2 card rather than
fits.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``make record-model``, which writes
``doc/records/model_parameters.csv``, ``model_figures.csv``,
``hd3_model.csv``, ``noise_model.csv`` and ``noise_budget_model.csv``, on the
sources of the ``.ci/run`` above that took 9 min 51 s, with every block
extracted. The transistor gain, noise and HD3 come from the ac, noise and wake
benches of that ``.ci/run``. The model's wake-up includes the collector mute's
release, which the model times in its core deck. Before the mute, the model
gave 4.2, 5.4 and 3.8 us (an earlier ``make record-model``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Gain at 10 kHz, model
     - 39.982 dB
     - 40.082 dB
     - 40.015 dB
   * - Gain at 10 kHz, transistors
     - 40.000 dB
     - 40.000 dB
     - 40.125 dB
   * - gain_err_db
     - 0.019 dB
     - 0.082 dB
     - 0.109 dB
   * - Replica current, model
     - 81.6 uA
     - 70.1 uA
     - 96.2 uA
   * - Noise at 10 kHz, model
     - 1.001 nV/rtHz
     - 0.854 nV/rtHz
     - 1.088 nV/rtHz
   * - Noise at 10 kHz, transistors
     - 1.001 nV/rtHz
     - 0.861 nV/rtHz
     - 1.081 nV/rtHz
   * - HD3 at 100 mV peak, model
     - -96.1 dBc
     - -89.5 dBc
     - -99.9 dBc
   * - HD3 at 100 mV peak, transistors
     - -99.6 dBc
     - -91.5 dBc
     - -103.1 dBc
   * - OTA gain-bandwidth, model
     - 6.16 MHz
     - 4.82 MHz
     - 7.88 MHz
   * - Wake-up to 1%, model
     - 21.6 us
     - 20.8 us
     - 20.7 us

The model row is met at every corner with at most 0.109 dB of error (fast).
The model's HD3 lies 2.0 to 3.6 dB above the transistors', because its term of
the pair, which now sets HD3 at the typical and fast corners, is 2.4 dB too
high (see the distortion below).
The transistor replica current at the typical corner is 81.9 uA (drop across
RE in the model bench's core deck), 0.3% above the model's. The fitted re
lumps every departure of the pair's gm from Ic / n VT. It is 0.25 ohm at the
typical corner and slightly negative (-0.11 ohm) at the slow corner, so the
model lets it take either sign within a factor of two on gm.

The model's noise budget at 10 kHz (typical) is 0.76 nV/rtHz from the pair's
shot noise, 0.45 from the OTA, 0.27 each from RL and R1, 0.18 from Rb, 0.15
from R2, 0.13 from the loop and 0.06 from the pair's base resistance, in all
1.00 nV/rtHz. The model's wake-up of about 21 us is far inside the 1 ms row, and ignores the 1 ms time constant of the gain bench's Rcal and
Ccal, which the wake bench floats.

The model fault
~~~~~~~~~~~~~~~

``emitter_resistor_short`` draws RE 168.7 um long in place of 186.7 um, in
the schematic and the layout alike, so LVS still matches. It is caught by
gain_typ in the faults check. In a patched copy (``signoff sim
signoff/wakeamp.toml model ac --corner typical``, extracted core) the ac bench
gave 40.870 dB and the model bench moved as follows.

.. list-table::
   :header-rows: 1

   * - Model figure
     - Design
     - With the fault
   * - model_gain_db
     - 39.985 dB
     - 40.860 dB
   * - model_replica_ua
     - 81.6 uA
     - 90.2 uA
   * - model_ideal_gain_db
     - 40.568 dB
     - 41.442 dB
   * - gain_err_db
     - 0.015 dB
     - 0.010 dB

The model follows the fault because it reads RE's geometry from the same
extracted netlist, so the model row still holds while gain_typ fails.

Distortion
----------

The third harmonic of wakeamp has two sources, the OTA's output stage and the
input pair's exponential law. Each output is a class-A NMOS drive under a PMOS
source, which carries 67 uA at the typical corner, 44 uA at the slow corner
and 98 uA at the fast corner (operating point, scratch deck of the macro).
At 100 mV peak differential output the feedback network draws 7.7 uA peak
from it, so the drive current swings by 11% at the typical corner and by 18%
at the slow corner. The stage's open-loop HD3 follows m^2/24 for a current
swing m, and the OTA's loop suppresses it further. The pair's own term grows
as (v / n VT)^2 / 96 and does not depend on the OTA. Both terms grow by 40 dB
per decade of amplitude and meet at 109 to 125 degrees, so they partly
cancel. Since the resize below, the pair's term is the larger one at the
typical and fast corners, and the two lie within 2.4 dB of each other at the
slow corner.

You record HD3 against output amplitude with ``make record-hd3``, which CI
does not run. It runs ``benches/hd3_sweep.sp`` (configuration
``benches/distortion.toml``) at the three corners and four EMF amplitudes, and
``doc/records/collect_hd3.py`` writes ``doc/records/hd3_transistors.csv``. The
whole record took 7.9 minutes with six jobs. The deck starts the macro
enabled from the seeded operating point and starts Vcal at its negative peak,
so the EMF rises from zero with no step, and it measures the last four of five
cycles. The collector voltage does not give the pair's HD3, because the
summing nodes feed the OTA's error back through R1, so the deck also rebuilds
RL times the pair's current. The table gives the record on the three
extracted blocks, after the resize and with the collector mute. The OTA stage alone is the model bench's ``model_stage.sp``
(wa_bias, wa_ota, R1, R2 and the loads driven through 500 ohm rsil), read from
the parameter files of the model's run above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at 100 mV
     - Pair alone
     - OTA stage alone
     - Output at 300 mV
   * - typical
     - -99.6 dBc
     - -99.0 dBc
     - -102.7 dBc
     - -80.3 dBc
   * - slow
     - -91.5 dBc
     - -94.4 dBc
     - -91.8 dBc
     - -70.3 dBc
   * - fast
     - -103.1 dBc
     - -101.6 dBc
     - -109.9 dBc
     - -84.1 dBc

Before the resize the drive carried 33 uA at the typical corner and 21.7 uA
at the slow corner (same operating point). The OTA stage alone then gave -87.0, -74.9 and -95.3 dBc,
it set HD3 at every corner (-87.7, -75.1 and -97.0 dBc at 100 mV), and at the
slow corner the drive cut off near 290 mV peak, where the network needs about
25.6 uA. With 44 uA the slow corner now reaches 300.3 mV at -70.3 dBc. The
model's pair term is 2.4 dB above the transistors' (-96.6 against -99.0 dBc at
the typical corner), which now shows in the model's HD3 as a whole.

Into a switched-capacitor input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's load, 1 kohm into 2 pF on each output, stands in for the
modulator's sampling input. A real switched-capacitor input resets its 2 pF
capacitor to a common-mode voltage in one clock phase and reconnects it
through a CMOS switch and 1 kohm in the other, so each output is kicked at
every sample. ``benches/sampled_hd3.sp`` places such an input on each output
of the whole macro, with the dummy loop and the calibration injection of
``benches/hd3_sweep.sp`` and a 1 mV EMF at 10 kHz.

.. list-table::
   :header-rows: 1

   * - Part
     - Bench value
   * - Series resistor
     - 1 kohm
   * - Sampling switch and reset switch
     - sg13_lv_nmos 1/0.13 um with sg13_lv_pmos 2/0.13 um
   * - Sampling capacitor
     - 2 pF
   * - Reset level
     - 0.6 V through 100 ohm, with 100 pF
   * - Clock
     - 1 MHz, two phases, 2 ns edges through 200 ohm, 18 ns apart

Each switch is 1.7 to 2.5 kohm at the output's level (0.8 to 0.9 V) at the
typical corner, 2.1 to 3.4 kohm at the slow corner and 1.4 to 1.7 kohm at the
fast corner. At 0.6 V the reset switch is 5.1 kohm at the typical corner and
41 kohm at the slow corner (scratch deck of one switch, ``signoff sim``). Its
time constant there is 81 ns, so about 0.3% of the reset step is left after
the 476 ns of the reset phase.

``measure.py sampled-hd3`` reads the differential capacitor voltage 5 ns after
the sampling clock falls through half its swing, once the switch has opened,
and refuses a reading while the reset clock is high. It projects the 200
samples of the last two 10 kHz cycles (100 us to 300 us) on the fundamental
and the third harmonic, and prints the HD3, the fundamental and the gain of
the samples referred to the EMF. The start settles within the first cycle. In
a 500 us scratch run at the typical and slow corners each later cycle gave the
same HD3 within 0.05 dB.

You run the record with ``make record-hd3-sampled``, which CI does not run.
It runs the bench at the three corners through ``benches/sampling.toml``,
which includes the sign-off configuration and adds the bench with three
stretch rows of no limit, and ``doc/records/collect_hd3_sampled.py`` writes
``doc/records/hd3_sampled.csv``. The collector reads from each run's netlist
whether wa_ota and wa_bias were schematic or extracted, and names that in the
record's header. The whole record took about 20 minutes with two jobs (8 to
11.5 minutes a corner). The table compares it with the same bench on the
sizes before the resize and with the ac bench's gain. The "before" column was
made on a scratch copy of the sources with wa_core extracted and wa_ota and
wa_bias schematic. The "after" columns come from ``make record-hd3-sampled``
on the three extracted blocks with the collector mute, and from the
``.ci/run`` on the same sources for the ac bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - HD3 of the samples, before
     - HD3 of the samples, after
     - Sampled gain, after
     - ac bench gain, after
   * - typical
     - -81.2 dBc
     - -95.6 dBc
     - 40.028 dB
     - 40.000 dB
   * - slow
     - -68.5 dBc
     - -86.0 dBc
     - 40.042 dB
     - 40.000 dB
   * - fast
     - -90.9 dBc
     - -106.0 dBc
     - 40.147 dB
     - 40.125 dB

Before the resize the slow corner missed the specification's -70 dBc by
1.5 dB, and the samples' HD3 lay 6 to 7 dB above the stand-in's at every
corner. At the slow corner each reconnection dropped the differential output
by about half, and it recovered within about 50 ns. The drive that carries the
larger output fell from 22 uA to 3.4 uA at the peak of the tone, close to cut
off, so the disturbance that the loop still had to remove depended strongly on
the signal (scratch run of the bench over 125 us on the sizes before the
resize, with the drive currents saved). The sampled gain lay 0.04 to 0.11 dB above the ac bench's.

The plan sizes the output stage for this load, so the fix is more current in
the drive and the source, and both now carry twice their former current. The source is
fourteen 5/1 um units (70/1 um) from the same 5 uA reference, and each drive
is a stacked pair of 8/0.5 um devices, so the drive's current density is
unchanged and its gate voltage, which sets the first stage's headroom, moved
by less than 3 mV at every corner (operating point before and after). At the slow
corner the drive now falls only from 44 uA to 16 uA, the output drops by a
third and recovers within about 70 ns (the same scratch run on the resized
sources), and the samples' HD3 is -86.0 dBc,
16 dB inside the row. A scratch trial with three times the current gave
-91.5 dBc at the slow corner (one cycle), which was not needed. Note that the
sampled gain still lies 0.02 to 0.04 dB above the ac bench's.

The resize costs 0.08 mW at the typical corner (2.50 mW against 2.41 mW)
and raised the power-down current at the fast corner from 0.263 uA to
0.299 uA, through the wider drive stacks (0.367 uA with the collector mute as
well, ``.ci/run``). The OTA's phase margin rose from 78.8 to 90.5 degrees and
the common-mode loop's from 69.7 to 74.7 degrees (worst corners, schematic
OTA), because the drive's larger gm moves the output pole up, so the Miller
zero resistor stays at 5 kohm. The noise is unchanged within 0.001 nV/rtHz.
The larger DC loop gain moved the gain by 0.03 dB, which R2 takes back (see
the departures from the plan above).

The kick grows with the output common mode, which is highest cold at high
supply. At -40 C and 1.32 V the samples' HD3 is -83.9 dBc with typical
transistors and passives and -82.6 dBc with slow transistors and wcs passives,
at 103.1 and 100.9 mV peak (``signoff sim benches/sampling.toml sampled_hd3
--corner typical,slow --at temp=-40 --at vdd=1.32``, three extracted blocks),
so the stage holds the row there by 12.6 dB.

Records
-------

Some records are too long for CI. You run them with ``make
records-transistors``, or one at a time with ``make record-noise``,
``record-wake-cycles``, ``record-offset``, ``record-common-mode`` and
``record-power-down``. Each target runs ``signoff sim`` on
``benches/records.toml``, which includes the sign-off configuration and adds
its own benches but no rows. ``doc/records/collect_transistors.py`` then reads
the figures that each run prints and writes the tables in ``doc/records``, each
with a header naming the command and the netlist, which it reads from each
run's cells file. The script fails, and writes nothing, when a run, a figure,
a condition or the name of a block's netlist is missing, or when the runs
simulated different netlists. ``make record-hd3``, ``make record-hd3-sampled``
and ``make record-model`` are described above. Every record below was run on
the three extracted blocks, with the collector mute and the resized output
stage, on the sources of the ``.ci/run`` above that took 9 min 51 s.

.. list-table::
   :header-rows: 1

   * - Record
     - Run time
     - Worst figure
   * - Input noise, 100 Hz to 100 kHz
     - 1.3 min, three jobs
     - 1.081 nV/rtHz at 10 kHz (fast)
   * - Wake-up over three EN cycles
     - 3.2 min, three jobs
     - 2.2e-5 % (typical, after a 1 us sleep)
   * - Output offset, 40 samples
     - 6.9 min, three jobs
     - 65.1 mV, sigma 28.3 mV
   * - Common mode, 27 points
     - 4.2 min, three jobs
     - 0.646 V to 1.018 V
   * - Power-down outputs
     - 3.5 min, three jobs
     - 0.34 mV below vdd, 0.367 uA (fast)
   * - HD3, 12 points
     - 7.9 min, six jobs
     - -91.5 dBc at 100 mV, -70.3 dBc at 300 mV (slow)
   * - HD3 into a sampling input, three corners
     - 32 min, two jobs
     - -86.0 dBc at 100 mV (slow)
   * - Model, three corners
     - 2.5 min, three jobs
     - 0.109 dB from the transistors' gain (fast)

The run times are wall times read from the run folders, on a machine shared
with other runs.

The noise record runs ``benches/noise_spectrum.sp`` from 100 Hz to 100 kHz and
gives 1.245, 1.001 and 2.094 nV/rtHz at 1 kHz, 10 kHz and 100 kHz at the
typical corner. The model gives 1.228, 1.001 and 2.095 nV/rtHz there
(``doc/records/noise_model.csv``). Below 10 kHz the OTA's flicker noise takes
over, and above it the current noise of Rb through the loop's inductance.

The wake-cycles bench drives EN high at 20 us. EN then falls for 1 us at 1.02
ms and for 10 us at 2.021 ms. The error is taken over the cycle that ends 1 ms
after each enable, against the last cycle of the record, and each enable's
gain equals the settled gain within 0.0001 dB. The collector mute closes again
in every sleep, so each enable fades the signal in as the first does.
``doc/plots/wake_cycles.png`` shows each enable edge.

The offset record runs the ac deck under the bench name ``offset``, so that no
row of the sign-off judges its 40 samples. Their gain spans 39.699 to 40.252
dB (sigma 0.111 dB), inside the 39.5 to 40.5 dB of gain_mismatch, and their
output offset has a mean of 9.5 mV.

Plots
-----

``doc/plots/make_plots.py`` draws the gain against frequency at the three
corners, the first 200 us of the wake transient at the typical corner, and
the first 20 us after EN at the three corners with their settled waveforms,
from the last ``make signoff`` run, into ``doc/plots/gain.png``,
``doc/plots/wake.png`` and ``doc/plots/wake_start.png``. You name other plots
or another run folder with its arguments, for example ``python3
doc/plots/make_plots.py wake_start --runs build/after/spec --source "signoff
sim, wa_core extracted"``. All three were drawn from the runs of the
``.ci/run`` above on a clean clone, with every block extracted. ``make
layout-plot`` draws ``doc/plots/layout_core.png``, ``layout_ota.png``,
``layout_bias.png`` and ``layout_macro.png``, the last with its pins named,
from the built GDS of each drawn cell. The records draw their own curves,
and were last run before the core's resistor block was redrawn and its wiring
widened: ``make record-noise`` and ``make record-wake-cycles`` draw
``doc/plots/noise.png`` and ``doc/plots/wake_cycles.png`` with
``doc/plots/plot_records.py``, and ``make record-model`` draws
``doc/plots/hd3.png`` from the model's and the transistors' HD3 records with
``doc/plots/plot_hd3.py``.

Resistance of the vss grid
--------------------------

The sign-off extracts capacitance only, so no bench sees the resistance of the
wiring. In the core that resistance matters in three places. The vss grid of
the array returns the pair's emitter current together with QA's, and the pair
copies QA's current at equal VBE, so every 0.1 mV between QA's mean emitter
potential and the pair's moves the pair's current by 0.32% at 85 C. QB's
current returns through RE to vss, and the replica loop holds delta-VBE at
I RE, so any offset between RE's vss end and QA's emitters adds to delta-VBE,
and so does QB's current times the wiring between QB's emitters and RE. The
collectors reach RL and R1 through the Metal1 row lines, the Metal2 gap lines
and the cp and cn buses, and the pair's current divides between RL and R1.

You compute the figures below with ``python3 layout/vss_grid.py
build/gds/wakeamp.gds`` after ``make layout``. They are computed from the drawn
geometry of the whole macro, not simulated. The script traces vss, cp, cn and
emitter_wide through the GDS from Metal1 to TopMetal2, splits each wire where
it meets a via array or another wire, and counts the cuts of each via array as
Magic drew them. A stretch of wire counts its squares at the layer's sheet
resistance, and a via array counts the resistance of one cut over its number
of cuts. Each device's current enters at its Metal2 emitter strip, shared by
emitter count, and QB's current enters at RE's vss pad. The ten ends of the
five TopMetal2 vss stripes over the core are the pins, held at 0 V. The vss
net is cut at the core's outline, so the channel's vss line, which also meets
the core's vss bus at its right end, and the currents of the other blocks are
left out. Each figure is given with the typical and with the high-end values
of the kit's Magic extraction rules, which hold Metal2 to Metal5 at 88 and 103
mohm per square and via1 to via4 at 9 and 20 ohm per cut. The script prints
its table and then exits 1, naming each figure beyond its limit, when two of
RE's vss end, QA and the pair differ by more than 0.1 mV or a gain effect
exceeds 0.05 dB with either set of values.

The currents come from one run of the model bench at the fast corner on the
extracted blocks, ``signoff sim signoff/wakeamp.toml model --corner fast
--samples 0``. You give the script other currents with its options, for
example ``--pair-ma`` and ``--replica-ua``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source in that run
   * - Pair current, a side
     - 0.9522 mA
     - measured on the transistors across RL
   * - QB's current through RE
     - 97.55 uA
     - v(emitter_wide) over RE
   * - QA's current
     - 95.22 uA
     - the pair's current density over QA's 128 emitters
   * - Delta-VBE
     - 64.61 mV
     - v(emitter_wide)
   * - RL and R1
     - 506.1 ohm
     - the model's parameters

.. list-table::
   :header-rows: 1

   * - Figure at the fast corner
     - Typical values
     - High-end values
   * - Drop from the emitters of pair side P to the pins
     - 0.0496 mV
     - 0.0744 mV
   * - Drop from the emitters of pair side N
     - 0.0498 mV
     - 0.0746 mV
   * - Drop from QA's emitters
     - 0.0407 mV
     - 0.0633 mV
   * - Drop from RE's vss end
     - 0.0355 mV
     - 0.0576 mV
   * - QA less the pair
     - -0.0090 mV
     - -0.0112 mV
   * - RE's vss end less QA
     - -0.0053 mV
     - -0.0057 mV
   * - RE's vss end less the pair
     - -0.0143 mV
     - -0.0170 mV
   * - Emitter path of each side to the pins, P and N
     - 0.026 ohm
     - 0.039 ohm
   * - Emitter path of each side against the other
     - 0.0016 ohm
     - 0.0031 ohm
   * - Collector path to RL, P and N
     - 11.4 and 11.9 ohm
     - 14.3 and 15.0 ohm
   * - Collector path to R1, P and N
     - 11.3 and 11.9 ohm
     - 14.2 and 14.9 ohm
   * - QB's emitters to RE on emitter_wide
     - 0.81 ohm
     - 1.16 ohm

Each gain change below takes one effect alone, against the gain that the
sign-off simulates. The pair current follows the difference between QA and the
pair. An offset of RE's vss end above QA's emitters takes that much of
delta-VBE away from RE, and so does QB's current times its emitter wiring, so
both lower the replica's current and with it the pair's. The emitter path
of one side against the other degenerates the pair's gm. The collector paths
move the division of the pair's current between RL and R1, which the script
solves with RL and R1 in place, because wiring on RL's side raises the gain
and wiring on R1's side lowers it. Only the wiring after the point where the
current splits counts, and equal wiring on the two sides cancels.

.. list-table::
   :header-rows: 1

   * - Gain change at the fast corner
     - Typical values
     - High-end values
   * - Pair current, from QA less the pair
     - -0.0025 dB
     - -0.0032 dB
   * - Delta-VBE, from RE's vss end
     - +0.0007 dB
     - +0.0008 dB
   * - Delta-VBE, from QB's emitter wiring
     - -0.0107 dB
     - -0.0153 dB
   * - Degeneration, from the emitter paths
     - -0.0004 dB
     - -0.0008 dB
   * - Collector paths, P and N
     - +0.0006 and -0.0004 dB
     - +0.0007 and +0.0008 dB

With the typical values the effects together put the gain 0.013 dB below the
sign-off's figure, and 0.018 dB below it with the high-end values. Before the
changes below, the same command put it 0.91 and 1.40 dB below. The
coordinates that follow are in the core's GDS unless the macro is named.

RE's vss head and the heads of its two dummies, all on vss, open into a
Metal1 plate from x = -1.5 to 10.7 um and y = 396.7 to 406.7 um with 480 via1
cuts, and via2, via3 and via4 arrays of 500 cuts and 130 TopVia1 cuts stack it
up to a TopMetal1 plate. Before, RE's own five via1 cuts, a Metal2 stub and a
1.2 um Metal4 lane 103 um long put RE's end 1.39 mV above QA's emitters.

A fifth vss stripe, 10 um of TopMetal2 at x = 4.5 um in the core (12.63 um in
the macro), takes that plate through 20 TopVia2 cuts and runs from the bottom
edge to the top edge like the other stripes. It is not tied to the Metal5
mesh. Tied to every mesh row, it lowers QA's emitters more than the pair's,
and QA then sits 0.012 mV below the pair (computed the same way on a copy of
the layout scripts). QA sat 0.007 mV below the pair before, partly because
RE's current then entered the array's upper bar beside QA.

QB's emitters reach RE on Metal4 columns 10 um wide in the array's gaps 4 to
12, which take every QB row's emitter strap through via3. They carry a quiet
bias node, so nothing that switches runs over the pair. A Metal3 header over
the top QB row joins the columns, and each column hops the upper vss bar on
Metal3 and rises on a Metal4 finger into a Metal5 header from y = 295.7 to
312.4 um above the array. A trunk 29.5 um wide on Metal4 and Metal5 rises from
that header to RE's emitter end. There RE's pad opens into a band on Metal1 to
Metal3 that passes under the right lanes and stacks up to Metal5 beyond them,
which returns over the lanes to the trunk. This cut QB's emitter wiring from
30.3 ohm, most of which lay in the 0.6 um Metal4 lane to RE's pad and in the
two 1 um Metal2 lines in gaps 5 and 11. Both still run in parallel.

RL's collector ends open into plates left of their pads that stack up to
Metal5 strips over the left lanes. The strips land on the cp and cn buses on
Metal4 feet from x = 6.8 to 40 um, just right of the lanes, and cn's foot
bridges over cp's strip on TopMetal1. This cut the collector path to RL from
22.4 ohm.

R1's top pads stack up to lines on Metal3 to Metal5, 6.2 um tall, above the
network, which meet TopMetal1 lines 6 um wide that run down the channel. At
the bottom each line turns into the core and taps its bus between the core's
last two slot straps, from x = 447.65 to 466.35 um, where no Metal4 crosses
the buses. The 0.6 um Metal3 lines with one via2 cut each at R1's pads are
gone, and so is the channel lines' run up to the network, so the cp and cn
channel lines now carry the OTA's refp and refn alone. This cut the collector
path to R1 from 60.9 ohm. RL's feet and R1's taps sit 217 um either side of
the middle of the collectors' four gap lines, so the cp and cn buses add the
same to both sides. The rest of each side is a few ohm of wide metal with
many cuts, so the two sides stay equal with both sets of values.

With these changes ``signoff run signoff/wa_core.toml -j 2`` passes, with
pm_core at 66.0, 70.2 and 62.5 degrees at the typical, slow and fast corners.
``signoff run signoff/wakeamp_macro.toml --only drc,lvs,lef -j 2`` passes, and
``make antenna`` finds no violation on the whole macro. The sign-off's gain
holds. ``signoff sim signoff/wakeamp.toml ac --corner typical --samples 0``
gives 40.0002 dB on the extracted blocks, and ``signoff sim
signoff/wakeamp_macro.toml macro_ac --corner fast`` gives 40.138 dB on the
extracted macro.

Emitter count
-------------

The core's npn13G2 array holds 3,688 emitters: 2,560 in the pair (128 devices
of Nx=10 a side), 1,000 in QB (100 of Nx=10) and 128 in QA (128 of Nx=1). The
SG13G2 Layout Rules recommend at most 4,000 npn13G2 emitters on a chip (section
6.1.3), and the radio chip shares that count with the macro, so 312 are left
for the rest of it. The pair's base resistance, which its count sets, gives
only 0.056 of the 1.001 nV/rtHz at 10 kHz at the typical corner (model). The
tables below weigh today's array against two halved ones.

.. list-table::
   :header-rows: 1

   * - Array
     - Pair, a side
     - QB
     - QA
     - Emitters
     - Left for the chip
     - Array area saved
   * - Today
     - 128 x Nx=10
     - 100 x Nx=10
     - 128 x Nx=1
     - 3,688
     - 312
     -
   * - Pair halved
     - 64 x Nx=10
     - 100 x Nx=10
     - 128 x Nx=1
     - 2,408
     - 1,592
     - 38,016 um2
   * - All halved
     - 64 x Nx=10
     - 50 x Nx=10
     - 64 x Nx=1
     - 1,844
     - 2,156
     - 62,370 um2

When you halve the pair alone, the pair's ratio to QA falls from 20 to 10, so
PA and PB must carry about twice the current to hold the pair's 1.58 mA at QA's
current density. RE then falls from 651 to 333 ohm, scaled so that the pair's
current at the typical corner stays where it is, and PA and PB must grow to
400/2 um each to keep their VSD. When you halve every group, M and N keep their
values, so RE, the currents and the gain stay as they are, and the current
density in the pair and both replicas doubles. N stays 1000/128 in both arrays,
so each group's weight in the gain does not change. The area counts the freed
slots of 27 by 11 um in the array, with two Nx=1 devices of QA to a slot. The
pair halved frees 128 slots (14% of the core's 280,194 um2) and all halved
frees 210 (22%). The larger PA and PB of the pair-halved array give a little of
that back.

You make every figure below with ``python3 doc/records/emitter_count.py``. It
loads the model's parameters at each corner from
``doc/records/model_parameters.csv`` (``make record-model``, extracted
blocks), gives the model each array's M, N and pair base resistance,
evaluates the model, prints the table and writes
``doc/records/emitter_count.csv``. The noise and the change in supply current
come from the model. The supply power adds that change, at the corner's
supply, to what the supply bench drew on the extracted blocks (2.496, 1.942
and 3.404 mW, ``signoff sim signoff/wakeamp.toml supply --corner
typical,slow,fast --samples 0``).

.. list-table::
   :header-rows: 1

   * - Array
     - Corner
     - Noise at 10 kHz
     - Pair base resistance
     - Extra supply current
     - Supply power
   * - Today
     - typical
     - 1.0014 nV/rtHz
     - 0.0560 nV/rtHz
     -
     - 2.496 mW
   * -
     - slow
     - 0.8537 nV/rtHz
     - 0.0494 nV/rtHz
     -
     - 1.942 mW
   * -
     - fast
     - 1.0884 nV/rtHz
     - 0.0612 nV/rtHz
     -
     - 3.404 mW
   * - Pair halved
     - typical
     - 1.0029 nV/rtHz
     - 0.0793 nV/rtHz
     - 158.2 uA
     - 2.686 mW
   * -
     - slow
     - 0.8552 nV/rtHz
     - 0.0699 nV/rtHz
     - 135.7 uA
     - 2.097 mW
   * -
     - fast
     - 1.0946 nV/rtHz
     - 0.0866 nV/rtHz
     - 173.8 uA
     - 3.633 mW
   * - All halved
     - typical
     - 1.0029 nV/rtHz
     - 0.0793 nV/rtHz
     - 0
     - 2.496 mW
   * -
     - slow
     - 0.8551 nV/rtHz
     - 0.0699 nV/rtHz
     - 0
     - 1.942 mW
   * -
     - fast
     - 1.0901 nV/rtHz
     - 0.0866 nV/rtHz
     - 0
     - 3.404 mW

Both halved arrays keep the pair's current and beta, so the pair's collector
and base shot noise keep their values and only its base resistance rises, by
the square root of 2. The total rises by 0.0015 nV/rtHz at the typical corner.
At the fast corner the pair-halved array rises by 0.006 nV/rtHz, most of it
because the smaller base-current share of the replicas (12/beta in place of
22/beta) leaves the pair 0.6% below today's current there, with RE centred at
the typical corner. The extra current is what PA and PB add from vdd into QA
and QB, less that small change of the pair's current. The model's gain at
10 kHz stays within 0.06 dB of today's at every corner in both arrays.

Mismatch is not in the model, so the spread below is a scaling of the
measured runs, not a run. The kit gives every npn13G2 instance its own 10%
area error whatever its Nx, so each group's sigma from the table in "Spread of
the gain" is scaled by the square root of its ratio of instances, and PA
against PB by the square root of their ratio of widths. The lowest and
highest of today's 20 samples (39.699 and 40.161 dB, extracted blocks) are
scaled about the 40.000 dB without mismatch by the ratio of the groups' root
sums of squares. The last column takes the gain as normal with that sigma and
gives the chance that a new draw of the 20 samples leaves the 39.5 to 40.5 dB
of gain_mismatch. Each change of the extracted netlist's device order draws
anew (see "Schematic against extracted blocks").

.. list-table::
   :header-rows: 1

   * - Array, typical corner
     - Sigma of the groups
     - Lowest and highest sample
     - Margin to gain_mismatch
     - Chance a new draw fails
   * - Today
     - 0.132 dB
     - 39.699 to 40.161 dB
     - 0.199 dB
     - 0.3%
   * - Pair halved
     - 0.141 dB
     - 39.677 to 40.173 dB
     - 0.177 dB
     - 0.8%
   * - All halved
     - 0.184 dB
     - 39.578 to 40.225 dB
     - 0.078 dB
     - 12.5%

Both halved arrays run the pair at twice today's current density, so its VBE
rises by n VT ln 2, 14 mV at the slow corner and 18 to 22 mV at the others
(model, the record's vbe_shift_mv). That comes off the QA branch's 0.21 V of
headroom and the pair's VCB of about +0.03 V at the slow corner, given in the
wakeamp architecture, section "Budgets". The model holds beta and the fitted
degeneration at their values, although the density doubles. The pair-halved
array also changes the auto-bias loop, whose PA and PB double, and the doubled
replica trial in "Spread of the gain" needed a 6 pF Miller capacitor to keep
its margin. Either change needs the transistor rows run again before it
lands.

The macro keeps today's 3,688 emitters. Halving the pair would leave 1,592
emitters for the rest of the chip at almost no cost in noise, but it is a
change of the auto-bias loop, not of the array alone. PA and PB double and RE
halves, the loop's compensation must be redone (the doubled replica trial
needed a 6 pF Miller capacitor), the pair's VBE rises by 14 mV at the slow
corner out of the QA branch's 0.21 V of headroom, and the macro draws 0.19 mW
more at the typical corner. It would not shrink the macro either. The macro's
height is set by the OTA with the feedback network above it, which stand
516 um high against the core's 446 um (see "Layout of the macro" above), so a
core 88 um lower leaves the outline as it is. Halving QA and QB as well frees
564 more emitters at no power, but takes the worst sample within 0.08 dB of
gain_mismatch. Halve the pair, with the loop redone, when the rest of the chip
needs more than 312 emitters.

Known weaknesses
----------------

These were seen in the block runs and gate no row. They are noted for the next
pass over each block.

- The macro holds 3,688 npn13G2 emitters, which leaves only 312 of the 4,000
  per chip that the kit recommends for the rest of the radio chip, and the
  spread of the gain cannot shrink much within that limit (see the spread of
  the gain above).
- The npn13G2 arrays have no dummy devices at their edges.
- The rows of ``signoff/wakeamp.toml`` simulate the top level from its
  schematic, which carries no wire loads, while the drawn top level adds up to
  320 fF to the collectors and 30 fF to the summing nodes (see "Layout of the
  macro"). Only gain_macro simulates the drawn top level.
- The sign-off extracts capacitance only, so the wiring's resistance reaches
  no row. ``make vss-grid`` computes the part of it that moves the gain from
  the drawn geometry, and CI fails when it grows.
- The extraction leaves the area capacitance of each resistor body (620 fF
  in the core, 509 fF in the OTA) on a floating node, which the sign-off holds
  with 1e15 ohm. The macro's operating point before a seed then fails at the
  slow corner, which is why the seeds of the levels with the drawn OTA start
  from zero.
- The OTA alone reads 6.7 to 7.2 nV/rtHz at 10 kHz at the three 85 C
  crossings, above its own budget of 6 nV/rtHz (scratch stand-in bench of
  wa_ota, before it was drawn). The whole macro reads at most 1.314 nV/rtHz
  at the crossings (``make crossings``, extracted).
- The OTA's input pair (3000/4 um per side) and its two 25 pF Miller
  capacitors dominate its area.
- ib_ea and ib_ota move from -34% to +43% of their typical values over the
  corners, as a constant-gm bias with rppd does (``signoff sim
  signoff/wa_bias.toml bias_start``, extracted).
- The OTA's output common mode sits from 10.2 mV below to 4.7 mV above the
  collector common mode over the corners, temperature and supply (``make
  record-common-mode``, extracted), so up to 1.3 uA flows in R1 and R2.
- The common-mode loop keeps only 4.4 degrees above its row at ff, bcs and
  -40 C (59.4 degrees, ``make crossings``, extracted), where it had 61.9
  degrees before the output stage's resize.
- The model's HD3 term of the pair lies 2.4 dB above the transistors', so the
  model's HD3 is 2.0 to 3.6 dB high, and the model knows no clipping.
- The OTA's bias bank runs under the left Miller capacitor, so miller_p carries
  91 fF more wiring than miller_n (extracted OTA), 0.4% of the 25 pF.
- wa_ota's first stage winds up on any differential input while its output
  drivers are off during its start. The collector mute keeps the signal out
  for that time, so a signal that reached the summing nodes another way would
  still leave a spike of about 20 mV (scratch run with wa_ota enabled 10 us
  after the core).
- The closed collector mute holds its gate at vss against collectors at vdd
  in power-down, and its gate current adds about 0.07 uA at the fast corner
  (supply bench with the mute).
- Each EN edge leaves a glitch of about 1.8 mV on the output some 8 ns after
  it, before the mute has opened (wake bench, ``.ci/run``, extracted).
- In power-down the QB collector (wide) and the Miller zero node of the
  auto-bias loop sit between two devices that are both off, so their level
  is set by leakage alone (see the run time of the sign-off above).
