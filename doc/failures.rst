Design failures
===============

Each failure met while designing wakeamp is kept here with its cause and its fix.
Figures come from the schematic unless a note says otherwise.

Junction areas a million times too large
----------------------------------------

The first auto-bias loop showed poles near 20 Hz and 1 kHz, and a stand-alone
NMOS showed a 160 pF output capacitance. The cause was the units of ``as`` and
``ad``. The kit takes them in square metres, and ``as=3.4u`` had been written for
3.4 square micrometres. Every area is now written in ``p`` (for example
``as=3.4p``), while ``ps`` and ``pd`` stay in ``u``.

Auto-bias loop margin of 44 degrees
-----------------------------------

With a plain 2 pF Miller capacitor across the wide replica's source, the
auto-bias loop crossed over near 2 MHz with 44 degrees of phase margin at the
typical corner (scratch Tian probe, core alone, ideal 5 uA bias). Doubling the
capacitor only moved the margin to 52 degrees, because the pole of the QB
collector sits close to crossover. A 10 kohm rppd resistor in series with a 4 pF
capacitor adds a zero near crossover and gives 64 to 72 degrees over the three
corners in the same scratch run. The stab_bias bench measures the loop in the
whole macro.

ac gain 0.33 dB low after a pseudo-transient operating point
------------------------------------------------------------

At the slow corner the ac bench gave 39.74 dB while the wake transient gave
40.07 dB. The operating point had not converged by Newton, gmin or source
stepping, and ngspice had silently used its pseudo-transient fallback. The
node voltages of that point agreed with a converged one to microvolts, yet
the ac gain around it was 0.33 dB low, and forcing the fallback at the typical
corner gave the same error (39.735 dB against 40.067 dB). Longer
pseudo-transients moved the gain towards the right value but never reached it
in a usable time. The small-signal benches now seed every net from a
power-up transient and solve again, and their post script fails any run in
which a later operating point fell back to the pseudo-transient method.

Operating point lost at the slow corner by a floating node
----------------------------------------------------------

Each block converged alone at the slow corner, but wa_bias and wa_core
together did not. The kick node of wa_bias floated whenever its mirror copy was
off, so the zero-current state of the bias was a DC solution and Newton
wandered between states. A long NMOS leaker now holds the node low, and the
mirror copy that pulls it high was enlarged from a quarter to a full unit, so
the node still sits within 25 mV of vdd when the bias runs (scratch run at
all three corners). With that fix, wa_bias and wa_core converged together at
all three corners, but the whole macro still needed the seed described above.

Skipping gmin stepping broke the slow corner
--------------------------------------------

Setting ``gminsteps=0`` cut one operating point at the typical corner from 18 s
to 3 s, but at the slow corner it left every node at NaN, even with EN low.
The option was removed.

No measure on a noise analysis
------------------------------

``meas`` in ngspice 45 works only on tran, dc, ac and sp data, so the first
noise bench failed to print its figure. The noise bench now runs one
frequency point at 10 kHz and prints ``inoise_spectrum`` directly.

The start-up row passed a dead start
------------------------------------

The startup figure measured how fast the supply current settled to the value
that the same run ended at. A ramp that left a bias loop in its zero-current
state also settled, to the wrong current, and passed. With the core's injector
removed, the slow corner settled to 0.194 mA in 20.4 us (schematic, scratch
copy). Toggling EN after the ramp and settling against the state after the
toggle was not enough, because the toggle left that copy dead too. The bench
now also requires the drop across RE to lie within 5% of VT ln N, both after
the toggle and at the end of the ramp.

Tied npn13G2 dummies stalled the extracted operating point
----------------------------------------------------------

The first layout had 168 Nx=1 dummies with collector, base and emitter tied to
vss. The extracted netlist keeps them, and each one takes the kit's
self-heating default. The ac bench on the extracted core then never converged.
The end slots of the array were left empty instead, and the arrays are still
common-centroid. The stall was later traced to the unseeded thermal nodes (see
below), so the dummies may come back.

Stripped texts hid the npn13G2 from the DRC deck
------------------------------------------------

The kit's deck finds the device by its text "npn13G2" on the TEXT layer and
its "E" text over Metal2.pin. With those texts stripped, nSDB.e and CntB.h1
errors appeared inside the kit's own cell. The layout script keeps every text
of the PCell.

A failed layout script still passed LVS
---------------------------------------

Magic exits with status 0 after a Tcl error, so the old clean GDS survived and
the layout fault went undetected. ``make layout`` now removes the GDS first, so
the EXTBlock step that follows fails on the missing file.

Small via landings and a Metal4 notch failed DRC
------------------------------------------------

The 0.3 um square landings of via2 and via3 broke the minimum area rules of
Metal2 and Metal3 (M2.d, M3.d), and a vss drop 0.2 um from a vss strap broke
the Metal4 spacing (M4.b). The landings are now 0.3 by 0.5 um, and the array's
vss reaches its bus on Metal2 lines in the gaps between the slots.

Small-signal benches stalled at the fast corner
-----------------------------------------------

Once every npn13G2 ran with the kit's self-heating default, the seeded
operating point of the ac, noise and stability benches failed Newton, gmin and
source stepping at the fast corner, and at 85 C in the crossings. ngspice's
pseudo-transient then ran until "timestep too small" or the 30-minute
time-out. The seeds set every net but left free the thermal node ``t`` of each
npn13G2. With ``selft=0`` on the core's HBTs the same runs converged, with the
same figures wherever both converged, so the fault was numerical. The seed
files now hold every thermal node at 0 V, since no device heats by more than
0.01 K, and every bench converges at once.

Thermal seeds lost in the core's own bench
------------------------------------------

In the configuration of wa_core alone the sign-off rewrites every name below
the drawn cell placed as ``xdut`` into a flat net name, so the seed
``xdut.x82.t`` became ``xdut.x82_t`` and no thermal node was seeded. The
operating-point check then failed core_stab at every corner. The bench now
places wa_core one level down, inside a bench subcircuit, and the devices keep
their own names.

Auto-bias margin lost when PA and PB were doubled
-------------------------------------------------

Doubling the replica branch to cut the gain spread also doubled the gates of
PA and PB, and the auto-bias loop's margin at the typical corner fell from 67
to 56 degrees with the 4 pF Miller capacitor (schematic, scratch copy). A 6 pF
capacitor with the same 10 kohm zero gives 69 degrees.

Doubled replica branch over the kit's emitter limit
---------------------------------------------------

To cut the gain spread that QA's area mismatch sets, the whole replica branch
was doubled (QA 256 x Nx=1, QB 200 x Nx=10, 160 uA, PA and PB 400/2 um, RE
halved, 6 pF Miller capacitor). On the schematic the spread over the 20
samples fell from sigma 0.124 dB to 0.079 dB, and every other row was still
met. The drawn core then failed DRC on rule npn13G2.bR, because it held 4,816
npn13G2 emitters against the 4,000 per chip that the SG13G2 Layout Rules
recommend (section 6.1.3). The emitter count is QA x (1 + N + 2M), so a larger
QA at the same pair current always costs emitters. The best split within
4,000 emitters and 800 instances gives an estimated sigma only 16% below the
first cut's while it uses the whole chip's budget, so the first cut's sizes
were kept. The core holds 3,688 emitters.

gain_mismatch missed on the extracted core
------------------------------------------

The first sign-off run on the extracted core gave gain_mismatch samples from
39.853 to 40.556 dB (mean 40.026 dB, sigma 0.161 dB), so sample 18 missed the
40.5 dB limit. The extracted netlist holds the devices in another order than
the schematic, so each fixed seed draws a new set of mismatch values, and the
schematic run of the same design had given 39.789 to 40.348 dB. Three
attempts were made.

#. First cut's sizes, typical gain 40.065 dB: missed, 40.556 dB at sample 18
   (``signoff run signoff/wakeamp.toml``, extracted core).
#. Replica branch doubled: sigma 0.079 dB on the schematic with every other
   row met, but the core broke the kit's emitter limit (see above), so it was
   not kept.
#. Typical gain centred on 40.00 dB by lengthening RE from 185.3 to 186.7 um:
   met, 39.788 to 40.492 dB (``signoff sim signoff/wakeamp.toml ac --samples
   20``, extracted core).

The row is met, but by only 0.008 dB at its worst sample, and a change that
reorders the netlist draws new samples. The spread itself is set by the kit's
10% area error per npn13G2 instance and by the emitter limit.

Planted start-up faults counted as errors
-----------------------------------------

The start-up figure first failed its script outright when the macro never
reached its working state. The sign-off then reported both start-up faults
as errors of the run, not as a row going from pass to fail, so neither counted
as caught. The script now prints the end of the ramp's window (520 us, after
the 500 us limit) as a lower bound and says why on standard error, so the row
fails with a figure.

Model gain 0.17 dB low without the emission coefficient
--------------------------------------------------------

The first model took each VBE as VT ln(Ic / Is). Its replica current came out
80.2 uA against 81.9 uA in the core's block simulation, and its gain 39.834 dB
against 40.000 dB in the ac bench (typical, extracted core, model bench run by
hand). The fitted re of 0.83 ohm, far above the kit's 0.02 ohm, showed that the
transconductance was low by the same factor. The kit's npn13G2 card sets the
emission coefficient nf to 1.018, so every delta-VBE and every gm carries it.
With n VT in both, the replica current is 81.6 uA and the gain error 0.015 dB.

Fitted re negative at the slow corner
-------------------------------------

With the emission coefficient in place, the pair's transconductance at -40 C
came out above Ic / n VT, so the fitted re was -0.11 ohm and the model refused
its parameter file, which then required every resistance to be positive. re
is a fit that lumps every departure from the ideal gm, so the model now allows
either sign but refuses a value that would change gm by more than a factor of
two.

The collector voltage hid the pair's HD3
----------------------------------------

The first HD3 sweep took the differential collector voltage as the pair's own
HD3. It read -86.9 dBc at 100 mV at the typical corner, within 1 dB of the
output, so the pair looked dominant. The summing nodes carry the output's
third harmonic times the feedback factor, and R1 feeds it back into the
collectors. The sweep now rebuilds RL times the pair's current as twice the
collector voltage plus the summing nodes' difference, which holds because R1
equals RL. It reads -99.0 dBc, and the output less this term matches the OTA
stage driven alone within 0.02 dB at every corner (``make record-hd3`` and a
scratch deck of the stage, extracted core).

The output clips at 300 mV peak at the slow corner
--------------------------------------------------

Each output drive is class A, with 21.7 uA at the slow corner, and the
feedback network draws 25.6 uA peak at 300 mV differential. The drive device
cuts off, the output reaches 288.5 mV, and HD3 is -29 dBc (``make
record-hd3``, extracted core). Nothing has been changed, because the
specification's rows stop at 100 mV, where 5 dB of margin remain. More
output-stage current would extend the range, and the datasheet states the
limit.

Wake-cycles record with no settled cycle of its own
---------------------------------------------------

The first wake-cycles deck ended at 3.05 ms. Its last whole 10 kHz cycle
(2.95 to 3.05 ms) therefore overlapped the cycle that ends 1 ms after the third
enable (3.031 ms), and ``measure.py wake-cycles`` refused the record at every
corner. The deck now runs to 3.15 ms, so the settled cycle is a later one.


Tap ring over the gate contacts of the bias cell
------------------------------------------------

The first wa_bias script drew the NMOS tap ring 5 um above the device row, as
for its PMOS. The 4 um wide cascodes and core units reach 4.3 um with their
gate contacts, so the ring's top side ran over them, and Magic reported 66
"parent and child disagree on CIF" problems while writing the GDS. The ring
now ends 7.5 um above the row.

DRC errors on the bias cell's narrow devices
--------------------------------------------

The kit's KLayout deck found four Metal1 areas under 0.09 um2 (M1.d), four
Metal1 spaces under 0.18 um (M1.b) and eight Via4 end enclosures (V4.c1) in
the first wa_bias layout (``signoff run signoff/wa_bias.toml --only
drc,lvs,pex``). The contact heads of the 0.15/40 um leaker and the 0.3/1 um
kick hold too little Metal1, and the generator's full-width gate contact of
the leaker came within 0.15 um of its contact heads. The strips of devices
under 0.5 um now run 0.3 um further down on Metal1, the leaker's gate contact
covers 90% of its gate, and every Via4 at a capacitor's tab sits inside a
Metal4 pad. LVS matched from the first run.

A kick that never fires left the bias running
---------------------------------------------

The first planted start-up fault of wa_bias strapped the kick's gate to
enable. Leakage still started the bias at the typical and fast corners, on the
ramp and after the EN toggle, and only the slow corner stayed at zero current
(``signoff sim signoff/wa_bias.toml bias_start`` in a patched scratch copy,
extracted cell). The planted fault now takes the kick's drain to gate_p, which
holds the mirror off, so the bias stays dead after the toggle at every corner.
The design keeps its kick, because the slow corner needs it.


A Miller capacitor larger than one MIM device
---------------------------------------------

The first drawn OTA placed each 25 pF Miller capacitor as one 129.1 um square
cap_cmim, as the schematic had it, and the kit's DRC deck refused both with
rule MIM.g, at most 5,625 um^2 of MIM in one device (``signoff run
signoff/wa_ota.toml --only drc,lvs``). Each capacitor is now four 64.52 um
units in parallel, in the schematic and the layout alike. The side of 64.52 um
rather than 64.55 um keeps 25.02 pF, because four units have twice the edge of
one.

Sense resistors drawn as dummies
--------------------------------

The layout script first marked the dummy bars of a resistor group with the
role name D, which was also the name of the fourth sense resistor. Every
segment of that resistor was drawn as a dummy tied to vss, and LVS found 6
rppd groups against 7 in the schematic. The dummies now have a role of their
own.

Switches beyond the reach of a substrate tap
--------------------------------------------

The row of the sense side's diode and the bias lines' power-down switches lay
more than 20 um from any substrate tap, and the kit's DRC deck flagged three
devices with rule LU.b. A tap bar now runs across the middle column between
that row and the input pair, joined to the column's tap ring.

The macro lost its slow-corner operating point with the extracted OTA
---------------------------------------------------------------------

With wa_ota extracted, the ac bench of the macro stopped at the slow corner:
the enabled operating point before the seeding transient failed by Newton,
gmin and source stepping and then by the pseudo-transient, and the run gave no
value (``signoff sim signoff/wakeamp.toml ac --corner slow``). Magic gives
each resistor body a node that reaches neither terminal, which the sign-off
holds with 1e15 ohm, and the first layout had 64 such bodies against 22 in
the core. A scratch copy of that run converged once the 64 bodies were held
with 1e12 ohm, or once their wiring capacitance was dropped. Cutting the
bodies to 21 (four segments for each sense resistor and one bar for the fold
shift) was not enough on its own. The seed files of every level that holds
the drawn OTA now start their transient from every node at 0 V (``uic``),
with EN low, so no operating point of the enabled macro is needed before the
seed. A scratch copy of the 21-body run with that start took 28 s, and its
seeded operating point converged by Newton.

Metal3 pads too small on the resistor heads
-------------------------------------------

The via stacks on the heads of the fold shift's first segments were 0.3 um
square, and the kit's DRC deck flagged six of their Metal3 pads with rule
M3.d (at least 0.144 um^2). They are now 0.4 um square.

A schematic fault that the drawn OTA hid
----------------------------------------

The first whole run of ``signoff run signoff/wakeamp.toml -j 2`` with the
drawn OTA met all 16 rows, but the planted fault ``output_parked_low`` was no
longer caught, because it added its two parking switches to the schematic
alone and every row now simulates the extracted OTA. The fault now patches
the layout script too, and is rebuilt with ``make layout``. Its switches are
1/0.13 um, and at that finger pitch the script narrows the lines of a strip
to 0.25 um and widens a gate contact to 0.26 um, so that the patched cell
still passes the kit's DRC and LVS.


HD3 into a switched-capacitor input missed -70 dBc at the slow corner
---------------------------------------------------------------------

A sampling input that resets its 2 pF capacitor to 0.6 V and reconnects it at
every 1 MHz cycle kicks each output at each sample. With the drive and source
at 35 uA (21.7 uA at the slow corner), HD3 of the samples was -81.2, -68.5 and
-90.9 dBc at the typical, slow and fast corners, 6 to 7 dB above the
stand-in's, so the slow corner missed -70 dBc (``sampled_hd3`` bench,
extracted core, on a scratch copy of the sources before the resize). At the
peak of the tone the kick took one drive from 22 uA down to 3.4 uA, close to
cut-off. Doubling the drive and the source to 70 uA gave -95.7, -85.5 and
-106.8 dBc (``make record-hd3-sampled``).

The resize pushed a mismatch sample above 40.5 dB
-------------------------------------------------

With the output stage at twice its current, the OTA's DC loop gain rose and
its gain error fell, so the typical gain moved from 40.000 dB to 40.030 dB
and sample 18 of gain_mismatch reached 40.525 dB (``signoff sim`` of the ac
bench with 20 samples, extracted core). R2 was shortened by 0.35% to
2/1944.5 um, which gave 40.000 dB and 39.79 to 40.494 dB over the samples in
the same run.

Sampled HD3 read at interpolated clock edges
--------------------------------------------

The first ``measure.py sampled-hd3`` took the phase of each sample from its
reading time, which it finds by interpolating the clock's falling edge. On a
test record with 0.5 to 2 ns steps the interpolated edges jittered by up to
0.16 ns, and a known -70 dBc third harmonic read -69.89 dBc. The projection
now uses the nominal clock grid, because the tone period holds a whole number
of clock periods, and the same record reads -70.00 dBc.


One EMF phase hid most of the start spike
-----------------------------------------

The wake bench starts its EMF at zero phase, and the spike after EN read
31.6, 81.8 and 16.2 mV outside the band between zero and the settled waveform
at the typical, slow and fast corners. Scratch copies of the wake deck cut to
160 us with the EMF started at 45, 90 and 135 degrees gave up to 98.6, 139.2
and 56.3 mV (wa_core and wa_bias extracted, wa_ota schematic), because wa_ota's
first stage winds up on the integral of its input. Every attempt below was
judged over the four phases, and a change that looked good at zero phase alone
was no fix.

A departure figure called a clean start a spike
-----------------------------------------------

The first wake-start figure was the largest departure from the settled
waveform once the output had moved by 1 mV. A start that only faded the signal
in then read 33.8 mV, all of it signal not yet arrived (scratch run of the
slow corner with the error amplifier's tail at an eighth). ``spike_mv`` now
measures how far the output leaves the band between zero and the settled
waveform, and the departure is printed beside it as ``spike_departure_mv``.

A weaker start-up injector only moved the spike
-----------------------------------------------

Narrowing wa_core's injector from 1/2 um to 0.3/4 um or 0.3/6 um delayed the
core's start by 3 to 5 us, until wa_ota's bias was up. At zero phase the spike
fell to 20.3, 2.1 and 7.1 mV (0.3/4 um). Over the four phases, 0.3/6 um gave
146.4, 50.4 and 67.1 mV (scratch copies of the extracted core with the device
resized). While the collectors sit at vdd, wa_ota's common-mode loop holds its
outputs near vdd with its drivers nearly off, and the core's start, which is
still fast, then knocks its stage-1 nodes below 0.1 V all the same at the
typical and fast corners. A 0.15/8 um injector started the core 14 us after EN
and gave 116 mV at the typical corner.

A larger auto-bias compensation capacitor did not slow the start
----------------------------------------------------------------

With the 4 pF capacitor from pgate to QB's collector raised to 8 pF and 16 pF,
the typical corner still gave 38.3 and 32.3 mV at zero phase. When QB turns on,
its collector falls and drags pgate down through the capacitor, so a larger
capacitor makes that coupling stronger while it slows the small-signal loop.

A slower error amplifier traded corners
---------------------------------------

A tail of a quarter of ib_ea slows pgate's slew fourfold and raised pm_bias to
74.7, 80.4 and 69.4 degrees (scratch stab_bias). With the 0.3/4 um injector it
gave 90.8, 6.7 and 80.8 mV over the four phases. At the fast corner QB's
collector starts near vdd, and its fall still drags pgate down, so the
collectors still fall within 0.5 us.
A tail of an eighth lost the operating point of the wake bench at the fast
corner, and holding QB's collector at vss in power-down made the fast corner
worse (21.7 mV at zero phase).

Clamping wa_ota's stage-1 nodes was not enough
----------------------------------------------

An NMOS from vdd with its gate at an ideal 0.5 V, which keeps each stage-1
node above about 0.1 V, gave 18.0 and 51.0 mV at zero phase at the typical and
slow corners (scratch copy of wa_ota). The first stage winds up whether or not
its outputs go below vss, as long as the output drivers cannot follow.

A narrow collector mute leaked the signal at the slow corner
------------------------------------------------------------

The first mute switch, 100/0.13 um, gave 8.4, 28.6 and 1.8 mV over the four
phases. At the slow corner the collectors leave the PMOS about 0.3 V of
overdrive, so some 15% of the signal passed and wa_ota wound up on it. At
400/0.13 um the slow corner gave 6.0 mV, and the fast corner's power-down
operating point failed with KLU at zero phase while it converged without KLU.
The switch is now 800/0.13 um with a 2.5 pF ramp capacitor (scratch copies of
the extracted core with the devices added).

A planted start-up fault crashed once the collectors were muted
---------------------------------------------------------------

With the collector mute in, the planted fault that strapped wa_core's
injector gate to enable was no longer caught. Its dead loop drifted, as QB's
floating collector discharged, until leakage began to start the loop about
120 us into the typical corner's startup run, and there ngspice stopped with
a time step too small at an npn13G2 (``signoff run signoff/wakeamp.toml
-j 2``). A crash is no catch. The same drift started the loop at 130 us in the
core as drawn before the mute, so the old fault only ever failed through the
state after the EN toggle. The fault now takes the injector's drain to QB's
collector, which holds the loop firmly at zero current and simulates cleanly
at every corner.

The wake bench ran five times slower at the fast corner
-------------------------------------------------------

In the sign-off before wa_ota and wa_bias were drawn, the wake bench took
457 s at the fast corner against 114 s at the typical corner, with the same
number of time points and Newton iterations. The Sparse solver spent 16 times
longer in its LU factorisation there, because it keeps the pivot order of its
first factorisation, and that order had far more fill-in at the fast corner.
The long transients now select KLU, which orders the matrix by its structure
alone (see the run time of the sign-off in the design notes).

KLU ran out of memory on the schematic netlists
-----------------------------------------------

With KLU in the options of every run, the seeded small-signal benches stopped
in their operating point with "doAnalyses: out of memory" when run with
``--schematic``, and the noise benches stopped because KLU has no noise
analysis. The extracted netlists ran. KLU is therefore set only in the decks
of the long transients, and the small-signal and noise benches keep Sparse.

Record headers named the blocks that were drawn at the time
-----------------------------------------------------------

The record collectors wrote a fixed netlist into each record's header, so the
records made after wa_ota and wa_bias were drawn still said that those blocks
were schematic. Each collector now reads, from every run's cells file, which
netlist of each block it simulated, names that in the header, and fails when
a block's netlist is not named or the runs differ.


Two blocks' device cells shared a name
--------------------------------------

Magic's device generator named a MOS cell of wa_core and a different MOS cell
of wa_bias alike (sg13_lv_nmos_GCKRKS and sg13_lv_pmos_HUBFMS), and reading
both blocks into one library for the top level kept only one of each, with no
warning (seen by comparing the cells of the two GDS files with KLayout). Every
generated cell now carries its block's name at the end.

A dummy bar of the feedback network floated
-------------------------------------------

The first macro's operating point at the fast corner failed gmin and source
stepping on a singular matrix at the network's left dummy. Its pads were tied
to each other over the bar and to a vss line along the top, but the channel's
vss line stopped 36 um below that line, so both dummies floated (read from the
flat extracted netlist, where each dummy had both ends on a net of its own).
The channel's vss line now runs up to the dummies' line. The seeded operating
point then converged at the fast corner on its own.

The macro's thermal seeds were renamed
--------------------------------------

With the drawn macro as the bench's top-level instance xdut, the sign-off
rewrote each thermal seed ``xdut.x566.t`` as ``xdut.x566_t``, a path of the
schematic, so ngspice ignored all 484 of them, and the operating point at the
fast corner fell back to a pseudo-transient one after 15 minutes. The bench
now holds the macro one level down, where the names pass unchanged.

en failed the antenna rules
---------------------------

``make antenna`` found Ant.b violations on en from Metal4 up, at the two gates
of the EN buffer in wa_bias. Three attempts:

1. A Metal4 line from the bias cell's right end to the top edge gave a
   cumulative ratio of 728 against the rule's 200.
2. A dantenna diode of 0.78 by 0.78 um on en, drawn at the top level and added
   to the top level's schematic, cleared the rule. The seeding transient then
   stopped at the EN edge with a time step too small at the diode's internal
   node at the fast corner, and the operating point failed. The diode was
   removed.
3. A 0.2 um Metal4 line from the bias cell's left end, with the bias cell
   raised to shorten it, gave 206.8.

The route now leaves the bias cell on Metal3 and runs to the edge on Metal2.
The bias cell joins the gates to its en bus on Metal4, so the route below
Metal4 charges no gate while it is etched, and the rule passes with no
violation.

The wiring put the gain 0.9 dB below the sign-off's figure
-----------------------------------------------------------

The sign-off extracts capacitance only, so its gain of 40.00 dB left out the
resistance of the wiring. Computed from the drawn geometry of the first whole
macro (``python3 layout/vss_grid.py build/gds/wakeamp.gds``, fast corner),
that resistance put the real gain 0.91 dB lower with the kit's typical values
and 1.40 dB lower with its high-end ones, enough to leave gain_typ's window.
RE's vss end sat 1.39 mV above QA's emitters behind five via1 cuts and a
1.2 um Metal4 lane (-0.19 dB), QB's emitters reached RE through 30 ohm of thin
Metal2 and Metal4 (-0.41 dB), and the collectors reached R1 through 61 ohm
against 22 ohm to RL, mostly the top level's 1 um channel lines and 0.6 um
Metal3 lines to R1 (-0.31 dB a side). RE's vss head now stacks up to its own
vss stripe, QB's rows reach RE through 10 um Metal4 columns and a Metal4 and
Metal5 trunk, and RL's ends and R1's TopMetal1 lines tap the collector buses
at points equally far from the collectors. The same command now gives
0.013 dB (0.018 dB high-end), and ``make vss-grid`` fails CI beyond 0.1 mV or
0.05 dB.

The input pair's middle beyond the reach of a substrate tap
-----------------------------------------------------------

The input pair stood in four rows of 50 um fingers, tapped only by the middle
column's ring and the bar above the pair. The middle of each row, within
about 58 um of the axis, lay more than 20 um from any tap, against rule LU.b.
The kit's KLayout deck passed it, because its form of the rule flags only a
device with no part near a tap, so the sign-off's DRC showed nothing. The pair
now stands in eight rows of 25 um fingers with a tap bar in each gap, the same
W, L and number of drains a row. A KLayout measure of the built GDS, run
outside the project and not committed, finds no part of the pair more than
16 um from a tap. The OTA grew 10.7 um taller.
