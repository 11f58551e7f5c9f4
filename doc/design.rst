wakeamp design notes
====================

wakeamp amplifies the EMF of a 1 ohm, 1 mH loop by 40 dB. The loop sits
directly across the bases of a grounded-emitter npn13G2 pair (wa_core), whose
collector current is set by a delta-VBE replica loop, so that the pair's gm
times its rsil loads is a ratio of rsil resistors. A fully differential OTA
(wa_ota), closed by rsil resistors R1 and R2, supplies the remaining 16.6 dB.
A constant-gm bias (wa_bias) feeds the error amplifier and the OTA and buffers
EN. This page explains where the circuit departs from the plan and why. The
figures name the run that made them.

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
  current sources. Each Miller capacitor is 25 pF with 5 kohm in series.

The bias cell's kick node has a leaker.
  The kick node of wa_bias was charged only by a mirror copy, so it floated
  when the bias was off, and the zero-current state was a DC solution. The
  operating point of the whole macro then failed to converge at the slow
  corner. A 0.15/40 um NMOS now holds the node low, and a full-size copy
  (1.7 uA at the slow corner) holds it high when the bias runs.

Typical gain is centred by the ratio alone.
  With RE of about 650 ohm (rsil, 2/185.3 um) and R2 of 6.8 kohm the
  typical gain is 40.07 dB in the ac bench (schematic), inside 39.5 to 40.5 dB,
  so no trim of R2 was needed in this first cut.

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
seed fell back to the pseudo-transient method. ``benches/make_guess.py``
writes the two seed files from the cell netlists, and must be run again when
a cell gains or loses a net.

Wake-bench run time
-------------------

The wake bench is a 2.02 ms transient with a 0.5 us step limit. At the
typical corner it took 44 s of wall time on one thread, measured by
``signoff sim signoff/wakeamp.toml wake --corner typical`` while seven other
benches ran beside it. That is well under the 5 minutes the CI budget allows.

Crossing outside the corners
----------------------------

Hot at low supply binds the OTA's input common mode, so the shortest benches
were run once with fast transistors and bcs passives at 85 C and 1.14 V by
``make crossings`` (schematic). Every row that the benches print was met there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure at fast, 1.14 V
   * - stab_ota
     - 79.6 deg at 788 kHz
   * - stab_cmfb
     - 78.0 deg at 310 kHz
   * - stab_bias
     - 63.3 deg at 1.87 MHz
   * - supply
     - 0.24 uA in power-down, 2.83 mW enabled
   * - noise
     - 1.08 nV/rtHz
   * - wake
     - 40.18 dB, HD3 -96.1 dBc

The other crossings (slow transistors at low supply and -40 C with bcs
passives, fast transistors with wcs passives) have not been run yet. The
locked corners pair each process with its own passive corner, so these need
scratch decks of their own.

Plots
-----

``doc/plots/make_plots.py`` draws the gain against frequency at the three
corners and the start of the wake transient from the last ``make signoff``
run, into ``doc/plots/gain.png`` and ``doc/plots/wake.png``. Both come from
the schematic.

Known weaknesses of this first cut
----------------------------------

These were seen in the block runs and gate no row. They are noted for the next
pass over each block.

- The OTA alone reads 6.7 to 7.2 nV/rtHz at 10 kHz at the three 85 C
  crossings, above its own budget of 6 nV/rtHz (scratch stand-in bench of
  wa_ota). The whole macro still reads 1.08 nV/rtHz at the fast corner in the
  noise bench (schematic).
- The OTA's input pair (3000/4 um per side) and its two 25 pF Miller
  capacitors dominate its area.
- The output offset over 20 mismatch samples has a sigma of 40 mV (ac bench,
  schematic), against about 32 mV in the plan.
- ib_ea and ib_ota move from -34% to +43% of their typical values over the
  corners, as a constant-gm bias with rppd does (scratch run of wa_bias).
- The OTA's output common mode sits up to 4.4 mV above the collector common
  mode at the fast corner, so about 0.6 uA flows in R1 and R2 (scratch
  stand-in bench of wa_ota).
