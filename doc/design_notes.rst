Design notes
============

These notes keep the decisions behind the first cut of pgsh and every design
failure met on the way, with its cause and fix. Figures name the signoff run
that made them (``signoff sim signoff/pgsh.toml BENCH --corner NAME``) and are
from the schematic unless said otherwise. Nothing here comes from the model or
from a drawn layout, because neither exists yet.

Switches and the boost
----------------------

The first bench swept the on-resistance of every switch of the switch table at
the voltage it passes. At ss_m40C_1v08 an unboosted transmission gate of 4 um
NMOS and 12 um PMOS reads 10.5 kohm at 0.5 V. Neither device is on there, so
width and well-tied PMOS bodies cannot close the gap. Every NMOS that passes
a mid-supply voltage therefore takes a boosted gate phase (P1H, P2H): the input TGs, the
bottom-plate short, the output and X shorts and the level-shift and CMFB
refresh switches. The top-plate, range and park switches pass VCMI (about
0.3 V) and stay on plain phases.

clkgen makes VBST with a two-phase charge pump and an error amplifier that
holds VBST at 9/4 of VBREF, which the bias block makes from 10 uA in an rppd
resistor. VBST does not follow the supply, which keeps it under the 1.6 V
terminal limit at 1.32 V. VBREF follows the rppd corner, which puts VBST
highest at ss (where the switches need it) and lowest at ff.

Figures from ``signoff sim signoff/pgsh.toml clkgen switches --corner ...``
on the schematic, after the last change to bias and clkgen:

.. list-table:: VBST and the clock phases (``clkgen`` bench)
   :header-rows: 1

   * - Corner
     - VBST (V)
     - Ripple (mV)
     - Non-overlap (ns)
     - P1A lead (ns)
     - Largest terminal voltage (V)
   * - tt_27C_1v20
     - 1.381
     - 13
     - 1.07 to 1.10
     - 0.96
     - 1.44
   * - ss_125C_1v08
     - 1.497
     - 17
     - 1.48 to 1.53
     - 1.31
     - 1.55
   * - ss_m40C_1v08
     - 1.446
     - 18
     - 1.62 to 1.67
     - 1.47
     - 1.52
   * - ff_m40C_1v32
     - 1.279
     - 10
     - 0.79 to 0.81
     - 0.72
     - 1.50

.. list-table:: Switch on-resistance (``switches`` bench, gates at 9/4 of VBREF)
   :header-rows: 1

   * - Corner
     - Input TG max / spread (ohm)
     - Short (ohm)
     - Top / range (ohm)
     - Output / X short (ohm)
     - Level-shift / CMFB tau (ns)
   * - tt_27C_1v20
     - 114 / 63
     - 259
     - 205 / 95
     - 471 / 2314
     - 2.45 / 0.98
   * - ss_125C_1v08
     - 97 / 43
     - 180
     - 342 / 156
     - 346 / 1856
     - 2.03 / 0.81
   * - ss_m40C_1v08
     - 144 / 102
     - 230
     - 357 / 158
     - 412 / 3080
     - 3.43 / 1.37
   * - ff_m40C_1v32
     - 132 / 81
     - 358
     - 144 / 67
     - 631 / 2687
     - 2.83 / 1.13

Every switch meets its bound at the four corners. The bounds are 300 and
150 ohm for the input TG, 500 for the short and the top-plate switch, 200 for
the range switch, 2 kohm for the output short, 200 kohm for the X short and
5 ns for the refresh time constants. The crossings outside CI are recorded
under their own heading below.

Design failures
---------------

Each entry gives what failed, why, and what was changed.

PMOS loads in triode
   The first sizing of the folded cascode left its PMOS loads in triode at
   1.08 V. An operating point of the 80 uA op-amp at ss_125C_1v08 gave them
   0.23 V of drain voltage against a saturation voltage of 0.21 V, which
   leaves little margin.

Start-up kicks in every deck
   Decks that started with ``uic`` spent their first microseconds charging the
   level-shift and CMFB capacitors, and the first samples were wrong. Every
   deck but startup now takes the reference levels from an operating point and
   presets the charge-held nodes with ``.ic`` through ``alterparam``. The
   refreshed_start row holds the first and tenth samples of the same level
   within 0.2 mV.

CMFB transistor finger width
   The CMFB error transistor and its replica had different finger widths, so
   the replica ratio did not hold. Both now use 2 um fingers.

VBST level
   The first boost reference put VBST at 1.62 V at high rppd and 125 C. The
   second left it at 1.29 V at ss_m40C_1v08, too low for the input TG spread,
   because the VBREF current came from 0.5 um mirrors in weak inversion and
   moved 12% between 1.08 V and 1.32 V. The IBIAS mirrors are now 1 um by
   2 um devices in strong inversion, the VBREF feed is cascoded, and VBST is
   9/4 of VBREF, which gives 1.28 to 1.50 V over the corners.

Rail overshoot in clkgen
   The delay stages were long-channel inverters (0.8 and 0.9 um). A fast input
   edge coupled through their gate-drain capacitance threw their outputs
   0.3 V past both rails (1.67 V on a 1.32 V supply at ff_m40C_1v32, found by
   the stress bench), past the 1.6 V limit. The delays are now an inverter,
   an rppd resistor and a small cap_cmim, whose node cannot overshoot.

Level-shifter undershoot
   The pull-down that turns off in the VBST level shifter kicks its drain
   below VSS through its overlap capacitance, which put 1.63 V across the
   shifter PMOS at ss_m40C_1v08. The pull-downs were cut to 1 um and each
   shifter output carries a 13 fF capacitor.

Output common mode off VCMO
   The start-up bench found the output common mode 23 to 28 mV below VCMO in
   steady state. The fold sinks ran 10 to 16% short of their replica ratio,
   because their reference diode saw 0.34 to 0.42 V of drain voltage against
   their 0.22 V, and the CMFB made up the difference. The sink and load
   references now sit under cascodes that copy the op-amp's drain voltages,
   the CMFB diode is cascoded like the loads it feeds, and the error
   transistor is five times its replica. The common mode now sits within
   12 mV of VCMO at the four corners and within 20 mV at the crossings.

Settling and gain at ss and 125 C
   With an 80 uA tail the settling error at gain 4 was 0.29% and the gain
   error -0.65% at ss_125C_1v08. The tail is now 120 uA with a wider input
   pair and 100 uA fold sinks, which raised the gain-1 crossover there from
   48 to 69 MHz. The swing-end open-loop gain at that corner is still 61.5 dB
   against the 68 dB of the openloop_ends row, and stays pending.

Operating point at ss_m40C_1v08
   The operating point that the decks use for their reference levels fails
   gmin and source stepping at ss_m40C_1v08, because the charge-held nodes
   have no DC path and the clkgen latch and pump can settle many ways.
   Nodesets on the latch and the pump in ``benches/stage.inc`` put the latch
   in its p1 state. ngspice still falls back to a transient operating point
   there, which signoff notes. The reference levels come from the bias block,
   which settles, and refreshed_start shows that the decks start refreshed.

Node named gnd
   A bench used ``gnd`` as a node name, which ngspice takes for ground.
   Benches use ``0``.

DC-defining resistors and gate leakage
   The .dc and .noise benches give the charge-held nodes their DC through
   resistors. Above about 10 Gohm the kit's gate leakage moved those nodes
   off their levels, so 10 Mohm (level shift, CMFB) and 100 Mohm (virtual
   grounds, bottom plates) are used, and they are written noiseless.

Noise counted twice
   The first noise estimate read the p1 network noise at the virtual grounds.
   That noise is the switch kT/C frozen on Cs, Cf and Cp, which the sampled
   kT/C term already holds, so it was counted twice and read 258 uV at
   ss_125C_1v08. The level-shift kT/C, which the p1 reset carries onto Cf, is
   a term of its own. The p1 noise is now read at the output, where it lands on Cf
   when p1a falls.

Virtual-ground parasitic at gain 1
   The plan budgets 150 fF of VG parasitic a side. The sampler alone puts 38
   to 40 fF on VG at gain 4, but 112 fF at gain 1, where the three range
   switches are on and their whole gate capacitance loads VG. With the
   op-amp's input pair the budget is exceeded at gain 1. The gain and
   stability benches carry this load, and pm_g1 and gain_error_g1 are met with
   it at tt.

Crossings
---------

``make crossings`` runs the switches, openloop, stability and clkgen decks in
plain ngspice at six crossings that the locked corners leave out. It was run
once on the present circuit (4.5 minutes on 6 cores). Everything holds at sf
and fs at -40 C and 1.08 V, and at ff and 125 C at both supplies, except the
swing-end open-loop gain, which reads 57.7 dB at ff, 125 C, 1.08 V and
63.3 dB at 1.32 V.

The passives-against-transistors crossings show the weak point of the boost.
VBST is 9/4 of an rppd voltage, so it follows the resistor corner and not the
transistors. With ss transistors and bcs passives at -40 C and 1.08 V, VBST is
1.19 V and the switches miss badly (input TG 845 ohm with a 771 ohm spread,
short 2.2 kohm, output short 3.0 kohm, level-shift refresh 29 ns). With ff
transistors and wcs passives at -40 C and 1.32 V, VBST is 1.56 V and one
clkgen device sees 1.62 V. The reference has to track the NMOS threshold
instead. Both cases are on the pending list.

Mismatch at ss_m40C_1v08
------------------------

The gain bench was run once with 16 mismatch samples at ss_m40C_1v08, outside
CI (``signoff sim signoff/pgsh.toml gain --corner ss_m40C_1v08 --samples 16``),
for the X-short case of the review. The gain error stays within -0.16 to
-0.02% at gain 1 and -0.38 to -0.10% at gain 4. The output offset is 9.2 mV
one sigma at gain 1 and 17.5 mV at gain 4, the worst sample 37 mV, so the
reset leaves nothing near clipping. Note that the .ic levels are the nominal
reference levels, so a mismatch sample does not start fully refreshed: its
first and tenth samples of the same level differ by up to 3.6 mV.

Open items
----------

Rows that are not met, and parts not yet built, are listed with their figures
in ``signoff/pending``, which CI prints.

CI time
-------

The whole of ``.ci/run`` took 879 s on a clean clone with 8 cores, against
the 30-minute budget, of which ``signoff run`` took 852 s and 110
CPU-minutes. The stage transient costs 35 to 45 s of CPU a simulated
microsecond. The times of one run of each bench, from the run folders of an
earlier CI run of the same circuit (915 s in all), are below (seconds, one corner, the four corners alike within 10%).

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Seconds a corner
     - All runs (s)
   * - sfdr
     - 6.8 us
     - 235 to 251
     - 958
   * - clkgen
     - 4 us, 10 ps steps
     - 236 to 245
     - 957
   * - gain
     - 1.1 us, 4 corners and 16 mismatch samples
     - 42 to 63
     - 938
   * - gaplow, gaphigh
     - 7.5 us each
     - 171 to 183
     - 1402
   * - startup, startup20
     - 5 us, 3 us
     - 158 to 182
     - 1346
   * - settle, settle20
     - 2.4 us, 1.2 us
     - 60 to 112
     - 683
   * - stress
     - 1.9 us
     - 57 to 68
     - 245
   * - function
     - 1.1 us
     - 38 to 43
     - 159
   * - power
     - 1.4 us, tt only
     - 49
     - 49
   * - stability, openloop, noise, switches
     - small-signal and DC
     - 0 to 10
     - 53
