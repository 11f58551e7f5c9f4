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
