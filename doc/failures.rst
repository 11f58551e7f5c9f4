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
