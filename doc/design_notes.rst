Design notes
============

These notes keep the decisions behind the first cut of pgsh and every design
failure met on the way, with its cause and fix. Figures name the signoff run
that made them (``signoff sim signoff/pgsh.toml BENCH --corner NAME``) and are
from the schematic unless said otherwise. Since the core was drawn, every stage
bench runs its extracted netlist, and since the control logic went through its
flow, every stage bench runs ctrl as kit cells.

Commits 7f5f2e0, 2adcffe, 10a5131, 09dd9f7, a4b94ef, a4160af, e33d648,
e1941bb and de99e41, named below with their runs, were made on a working
history that did not land as it was; their content is in commit 2ed2f6e, and
their runs are recorded here as they were made.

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

clkgen makes VBST with a two-phase charge pump whose current source the bias
block sets (VCTL). The bias block holds a replica of the switch NMOS (four
0.5 um by 0.13 um instances, body on VSS) as a diode from VBST into a 50 uA
sink, with its source on VCMB, a VDDA/2 divider of its own, and an error
amplifier turns the pump down once the replica's source passes VCMB. So VBST
sits one replica gate-source voltage above the input common mode, and the
boosted switches keep their overdrive there whatever the threshold and the
passives do. Because VCMB follows VDDA, VBST is about 0.14 V higher at
1.32 V than at 1.08 V, which is why the replica current is set for 1.34 V at
ss_m40C_1v08: ss transistors at -40 C and 1.32 V then read 1.48 V, under
the 1.50 V that leaves room for the clock kicks under the 1.6 V terminal
limit.

Figures from the ``switches`` bench of the ``signoff run signoff/pgsh.toml``
in a ``.ci/run`` on a clean clone of commit a4160af (schematic switch cells,
with VBST from the bias block's reference and a model of the pump current):

.. list-table:: Switch on-resistance (``switches`` bench, gates at the replica's VBST)
   :header-rows: 1

   * - Corner
     - VBST (V)
     - Input TG max / spread (ohm)
     - Short (ohm)
     - Top / range (ohm)
     - Output / X short (ohm)
     - Level-shift / CMFB tau (ns)
   * - tt_27C_1v20
     - 1.330
     - 75 / 42
     - 231
     - 205 / 95
     - 403 / 2306
     - 2.04 / 1.19
   * - ss_125C_1v08
     - 1.271
     - 106 / 62
     - 290
     - 342 / 156
     - 507 / 3365
     - 2.84 / 1.75
   * - ss_m40C_1v08
     - 1.338
     - 141 / 111
     - 274
     - 357 / 158
     - 452 / 4580
     - 3.80 / 2.64
   * - ff_m40C_1v32
     - 1.378
     - 52 / 26
     - 179
     - 144 / 67
     - 312 / 1463
     - 1.36 / 0.78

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
   9/4 of VBREF, which gives 1.28 to 1.50 V over the corners. This reference
   was replaced later (see Boost that followed the passives).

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

Boost that followed the passives
   VBST was 9/4 of an rppd voltage, so with ss transistors and bcs passives
   at -40 C and 1.08 V it fell to 1.19 V and the input TG read 845 ohm. VBST
   is now one gate-source voltage of a replica of the switch NMOS (four
   0.5 um by 0.13 um instances at 50 uA) above VCMB, a VDDA/2 divider of its
   own. The error amplifier that held the divided VBST at VBREF moved to the
   bias block and holds the replica's source at VCMB. Because VCMB follows
   VDDA, VBST rises by about 0.14 V from 1.08 V to 1.32 V, so the replica
   current was set for 1.34 V at ss_m40C_1v08 and 1.48 V at ss, -40 C,
   1.32 V, under the 1.50 V ceiling. At 60 uA the high end read 1.51 V, at
   40 uA the input TG spread reached 144 ohm at ss_m40C_1v08. The switches
   were widened to meet their bounds at the lower level (input TG NMOS 14 to
   24 um and PMOS 40 to 80 um, short 8 to 12 um, output short 4 to 6 um,
   level-shift and X-short NMOS 0.5 and 1 um to 1.5 um). The pump carries
   the replica's current, so its flying capacitors went from 1.95 pF to
   7.8 pF a side.

Boost sink on the wrong density
   After the fold sinks went to 1.5 um, the boost replica's 0.5 um sink on VBN
   ran far short of 50 uA, VBST fell to 1.23 V at ss_m40C_1v08 and the
   function bench read 7.2%. The sink is now 60 um by 1.5 um, at the fold
   sinks' density.

Swing-end gain
   With both output gates on level shifts the first stage still made only
   40 dB at ss_125C_1v08 and the swing-end gain was 61.4 dB, as the review
   of the change predicted (RV7). The attempts, each with
   ``signoff sim crossings/crossings.toml openloop`` at ss_125C_1v08 on the
   schematic:

   1. Fold sinks 64 um by 1 um at 80 uA, NMOS cascodes at 20 uA and 1 um,
      PMOS loads and cascodes halved: first stage 44.3 dB, total 63.4 dB.
   2. Output quiescent 300 uA (1/30 replicas): 66.7 dB.
   3. Output devices 60 um and 135 um: 68.8 dB.
   4. Output quiescent 250 uA: 69.5 dB.
   5. PMOS load drop from 84 to 100 squares (loads from 0.19 to 0.22 V):
      70.1 dB.
   6. Fold sinks 96 um by 1.5 um: 70.4 dB.

   Wider NMOS cascodes (32 um) and a longer input pair (40 um by 0.35 um)
   gave under 0.3 dB and were dropped, the latter because of its VG
   capacitance. Output devices at 0.4 um gave 0.6 dB more but took the
   differential margin at ff_m40C_1v32 to 58.2 deg, and were dropped too.

Operating point with the pump at rest
   With the clock static the pump does not run, VBST sits a PMOS threshold
   below VDDD and the boosted drivers are barely on, so at ss_m40C_1v08 gmin
   and source stepping failed and ngspice fell back to a transient
   operating point. ``benches/stage.inc`` now holds VBST through 1 kohm near
   its level for that first operating point only, and the hold is removed
   before the transient. The same operating point gives ic_bst from the
   replica's source, so the decks start at the regulated VBST.

Held-output drift on the extracted core
   With the core extracted, the first and tenth held samples of the same level
   differed by -0.9 mV at tt_27C_1v20 and -3.8 mV at ss_m40C_1v08, and the
   settle bench read 0.16 to 0.64% at the four corners (0.11 to 0.73% at the
   crossings), because its early holds sat off the final value. The p1
   difference of the two PMOS output gates drifted from 0 to about 2 mV over
   20 cycles. In p1 that difference drives a differential current through the
   output short, and Cf keeps the resulting output difference when P1A falls.
   The extraction has GPP 12.3 fF to OUTP and GPN 16.6 fF to OUTN, so the
   symmetric refreshed state of the .ic is not the layout's steady state. The
   output gates are now shorted pairwise in p1 (GPP to GPN, GNP to GNN, each
   a boosted TG like the X short), so the level shifts leave p1 equal on both
   sides every cycle. The function bench then read -0.008 and -0.001 mV and
   the settle bench 0.022 and 0.023% at tt_27C_1v20 and ss_m40C_1v08
   (``signoff sim signoff/pgsh.toml settle function``).

Model slew step too small
   The first slew run of the model bench stepped the op-amp's input by 40 mV.
   That does not steer the whole input pair, and the open-loop output did not
   leave the rail within 40 ns, so the slew measurement failed. The step is
   now 0.4 V, and the output falls from +0.3 V to -0.3 V at 0.118 V/ns at
   tt_27C_1v20.

Model output unknown after reset
   The model testbench first set RST_N to 0 in its declaration, which gives no
   falling edge, so the flops of ctrl stayed unknown until the first clock
   edge and the model's gain came out as NaN. RST_N is now driven a moment
   after time zero, and the bench fails on a NaN.

Level-shift noise read in p1 only
   With the output gates shorted pairwise in p1, a charge error on one
   level-shift capacitor is common to both gates there, and the noise bench
   printed 0.003 uVrms, which signoff took for a missing unit prefix. The
   bench now also injects the error in p2, where it appears divided by the
   first-stage gain, and the term reads 0.099 uVrms at ss_125C_1v08. It is
   that small, so the bench lists it under as_printed.

Timestep too small with ctrl in the decks
   Once ctrl's kit cells were in the stage decks, a few runs of every CI run
   stopped with 'timestep too small', each time at another run. Each stop
   whose time was read fell on a source edge: all but one inside a rising CLK
   ramp, where ctrl's flops switch, and one at a RANGE edge (gain sample 1 at
   ss_125C_1v08, 305.46 ns). ngspice named ibias, clk or an inner net of ctrl
   as the node in trouble. A capacitor on
   the reference pin (commit 2adcffe) and a shunt of 1 pS on every node
   (``rshunt``, commit 09dd9f7) only moved the stops to other runs.
   Tightening the charge tolerance of the truncation error a hundredfold
   (``chgtol=1e-16``) let every stopped run that was tried again finish: the
   two of the CI run of commit a4b94ef, and the sfdr deck at ss_m40C_1v08 with
   reltol=1e-3 described below, which stops at 1.80 us without it. In that
   deck ``itl4=50`` did not help, and a capacitor on every node (``cshunt``)
   moved the stop to 4.40 us with 0.1 fF and to 0.65 us with 1 fF.
   ``abstol=1e-10``, ``gmin=1e-11`` and a 10 fF load on CLK let it finish,
   but each of them only moves the time points, so we kept the tighter charge
   tolerance, which loosens nothing. The shunt stays in, since the tolerance
   was tried with it.

   The stops came back when the stage decks moved to reltol=2e-3 (CI run of
   commit 4f1e9c2: the stress deck at tt_27C_1v20 stopped at 599.9 ns, inside
   a rising CLK ramp, with ibias named). To find the cause, the gain deck at
   tt_27C_1v20 was run in ngspice outside signoff over 32 tolerance variants
   (reltol from 1e-3 to 3e-3, chgtol from 1e-16 to 3e-14); 4 of them stopped,
   each at a CLK edge. Then one part was changed at a time on the same 32:

   - ctrl taken out (its range outputs tied to the supplies): no stop in 16;
   - ``vntol=1e-5``: 1 stop in 32; ``abstol=1e-10``: 1 in 16; ``gmin=1e-11``:
     3 in 16;
   - clkin ramped in 0.4 ns in place of 1 ns: no stop in 32.

   A deck of the bench's kit buffer and ctrl alone shows the same: with 1 ns
   ramps 4 of 200 variants stopped, with 0.4 ns ramps none of 150, with CLK
   from an ideal source (0.1 ns edges) none of 50, and the buffer with a
   20 fF load in place of ctrl none of 50. With 1 ns ramps the buffer's edge
   at CLK is slow (214 ps rise, 131 ps fall, 10% to 90%, tt_27C_1v20), and
   ctrl's flops switch on it with their master and slave gates both half on.
   Once a Newton solve fails there, ngspice cuts the step and solves again; the
   kit's MOS models (PSP, loaded through OSDI) are linearised at the solver's
   previous vector (``prev_solve = CKTrhsOld`` in ngspice's osdiload.c, read,
   not traced), so each retry may start from the failed iterate rather than
   the last good point, and no step is small enough to recover. This reading
   of the mechanism is not proven; the counts above are what was measured.

   The fix is in the benches: every deck now ramps clkin in 0.4 ns, so the
   kit buffer gives CLK edges of 78 ps and 63 ps with ctrl alone as its load
   and about 60 ps in the stage (gain record at tt_27C_1v20 of the CI run of
   commit 552c4c3), as a clock tree would, and the tighter charge tolerance
   stays. A slow CLK edge is not a condition the
   specification sets, and the datasheet states the CLK edge the figures were
   made with.

   Since then ctrl runs on CKI from clkgen (Gain control and gain 2), and
   every stage deck drives CLK through a kit buffer, 450 ohm and 1 pF, which
   gives 1 ns from 10 to 90% at the pin. The pin's edge reaches only clkgen's
   input inverter. The stage decks ran with these edges at every corner
   (``signoff sim signoff/pgsh.toml gain function clkgen`` at tt_27C_1v20,
   ss_m40C_1v08 and ff_m40C_1v32, then every CI run) with no stop.

Gain-2 settling read after the stretched hold
   The first cut of the settle deck with gain 2 read error_g2_pct = 0.81% at
   tt_27C_1v20, where gain 4 read 0.008%. Hold 20, the first gain-2 hold,
   comes right after the hold stretched by 400 ns and read -0.6041 V against
   a final -0.5993 V, while holds 22 and 24 matched the final value within
   0.02 mV. The 4.8 mV is the recovery of the charge-held nodes from a
   450 ns hold, not the settling of a step, so the figure now starts at hold
   21 and reads 0.002%. The recovery after a clock gap is held by the
   gap_low_recovery and gap_high_recovery rows.

Model agreement over the range
   The first run of the model bench with GAIN read agreement_mv = 1196 at
   tt_27C_1v20. With the new latency the last three agreement steps (+-0.6
   and -0.3 V) fell at gain 4, far over the range, where the model and the
   stage clip differently. A third GAIN event (back to gain 1 at 1075 ns)
   puts them at gain 1, and the agreement reads 0.139 mV.

Reset release stopped a crossing run
   ``make crossings`` stopped the settle deck at ss, -40 C, 1.08 V with bcs
   passives at 2.51 ns with 'timestep too small', ngspice naming a flop
   output of ctrl, while RST_N rose from 2 to 3 ns. ctrl's input buffer
   (placed by the flow) already gives the flops a sharp edge, so the stop is
   numerical, of the kind described above. In ngspice outside signoff, on
   the deck signoff wrote, the stop came back every time; with the release
   in 0.1 ns (2.9 to 3 ns), or with a 2 ns step limit, the run went past it.
   In the same crossing run the function deck at sf, -40 C, 1.32 V stopped
   at 475.3 ns, inside the 1 ns ramp of a GAIN change at 475 ns. Every stage
   deck now releases RST_N and changes GAIN in 0.1 ns, and the datasheet
   gives those edges as the ones simulated. Note that ctrl's inputs pass the
   flow's input buffers, so the flops see a sharp edge in either case, and
   that the stops are numerical.

Resizer's inverter overstressed a kit cell
   With the flow's port buffers turned off (inputs only, then none), the
   resizer drove the range-switch nets itself and put an inv_4 between the
   sw2 flop and an o21ai_1 of the agreement logic. Its sharp edge pushed the
   inner node of the o21ai's PMOS stack past the supply, and the ``.ci/run``
   of commit 6e7d559 failed device_stress with 1.605 V at ff_m40C_1v32
   (``x_18_``, at the switch move of 1.4 us), against 1.583 V before. Every port
   is buffered again, as before, so the logic sees the flops through inv_1
   cells, and the stress deck reads 1.583 V there (``signoff sim`` of stress
   at ff_m40C_1v32).

Operating point lost at one mismatch draw
   In the ``.ci/run`` of commit 4fe38ed, mismatch sample 6 of the gain deck
   at tt_27C_1v20 lost the first operating point of the stage fixture
   (the one with the holds of ``opfix``): gmin stepping, source stepping
   and the transient operating point all failed, and ngspice named node
   ibias. In ngspice outside signoff, on the deck that signoff wrote, every
   node voltage was NaN when the stepping gave up. The direct Newton step,
   which ngspice tries first, never converges on this stage (every other
   run logs its failure and then converges by gmin stepping), and at this
   draw it ran to NaN, from which the stepping that followed started. A
   nodeset of IBIAS's diode and of VCMO and VCMI did not help (attempt 1),
   nor did a full nodeset of the bias nodes, or more gmin and source steps;
   without the hold on VBST the operating point converged by source
   stepping. ``.option noopiter`` in ``benches/stage.inc`` skips the direct
   step, and the same deck then converged by gmin stepping in 7 s in place of
   failing after 4 minutes. The gain bench at tt_27C_1v20 with its 16
   mismatch samples and its two ``at`` points then converged in every run
   (``signoff sim``).

Output common mode off VCMO with every block drawn
   With the extracted clkgen in the stage the start-up bench put the held
   output common mode 20.7 mV below VCMO at ff_m40C_1v32, past the 20 mV
   window in which it counts the common mode as in place, and 1.0 mV above
   it at ss_125C_1v08 (``signoff sim`` of startup). The offset has three
   parts, read off the start-up record at ff_m40C_1v32: VCTRL sits 6.9 mV
   below VCTRL_REF, because the error transistor and its replica run at
   different drain voltages; the refresh capacitors leave p1 at 6.2 mV less
   than the VCMO - VCTRL_REF they carry in from p2, so each cycle they carry
   charge out of VCTRL that the switches' charge injection brings in; and
   the output common mode in the hold is 8 mV below that of p1, where the
   CMFB senses it. Only the first part moves much over the corners (-6.9 mV
   at ff_m40C_1v32 to +10.2 mV at ss_125C_1v08), and the other two add
   9 to 14 mV below it at every corner. The CMFB replica went from 2 um to
   2.2 um wide (bias.sp and bias.tcl), which lowers VCTRL_REF and centres the
   spread: -12.2 mV at ff_m40C_1v32, -1.5 mV at tt_27C_1v20, +8.1 mV at
   ss_m40C_1v08 and +13.2 mV at ss_125C_1v08 (``signoff sim`` of startup on
   commit 9e9da4b). Runs of the same deck with the replica at 2.25, 2.5 and
   3 um (ngspice outside signoff) moved the common mode at ff_m40C_1v32 by
   +10.4, +19.6 and +35.1 mV, and 2.25 um left 4 mV of margin at
   ss_125C_1v08 (+16.0 mV).

Drawn core
----------

``layout/core.tcl`` draws the op-amp and the CMFB with Magic from the kit's
device generators, and ``make layout`` writes ``build/layout/core.gds``, with
the rppd EXTBlock added by ``layout/extblock.py``. Every device size sits in
one table at the top of the script, so a resize is a one-line edit (the
finger count of a row must still split evenly into its units). The script
deletes the last GDS before it starts, because Magic exits with 0 when the
script fails, and a stale GDS would otherwise pass the build.

Every row is its own mirror image about the axis of the input pair, with the
p and n devices swapped, so each p net is drawn as the mirror of its n mate.
From the bottom up: the output NMOS at the outer edges with the Miller
resistors, the fold sinks (ABBABAAB twice, common centroid), the NMOS
cascodes (ABBA mirrored) with the CMFB error transistor on the axis, the input
pair in two rows (ABAB over BABA), the tail split to both ends, the PMOS loads
interdigitated with a dummy at each end and the CMFB diode outboard, the
output PMOS at the outer edges with the PMOS cascodes, and the switch rows.
Each short (output, X and both gate shorts) is two half-size devices with
their terminals swapped, mirrored about the axis, and the gate shorts sit
nearest it. The 24 cap_cmim units sit above in a 6 by 4 grid, mirrored about
the same axis.

A pair whose nets keep to their own sides shares one track split at the
axis. Otherwise its two nets take two tracks and cross at the axis, one on
Metal4 and one on Metal2, and they take turns at the jog so that its small
difference cancels. Where two crossed nets would run side by side for more
than 10 um, a supply track goes between them. The output and Miller-node
trunks keep clear of the input tracks, so the extraction holds no capacitance
between a VG and an OUT net. An earlier cut had 0.22 fF there, which moved
the function bench's worst sample from 0.142% to 0.178% of full scale.

The wiring of each pair, before (commit d91c784) and after (commit 3bb1421),
from ``make layout`` and ``python3 -m measure.symmetry`` on the merged
extraction (fF, p / n, and the difference over its allowance of 1 fF or 1%):

.. list-table::
   :header-rows: 1

   * - Pair
     - Before
     - After
   * - xamp_xp, xamp_xn
     - 153.0 / 144.2 (5.74)
     - 150.7 / 150.7 (0.01)
   * - xamp_foldp, xamp_foldn
     - 68.7 / 62.0 (6.70)
     - 67.9 / 67.8 (0.13)
   * - xamp_gpp, xamp_gpn
     - 97.8 / 91.8 (5.92)
     - 90.2 / 90.3 (0.06)
   * - xamp_gnp, xamp_gnn
     - 96.4 / 86.4 (10.00)
     - 94.9 / 94.9 (0.03)
   * - OUTP, OUTN
     - 83.7 / 80.6 (3.10)
     - 81.1 / 81.1 (0.02)
   * - xamp_loadp, xamp_loadn
     - 18.4 / 15.5 (2.91)
     - 18.7 / 18.8 (0.15)
   * - VGP, VGN
     - 12.2 / 10.1 (2.10)
     - 12.0 / 12.0 (0.00)
   * - xamp_zp, xamp_zn
     - 43.3 / 42.6 (0.69)
     - 35.1 / 35.1 (0.00)
   * - refresh plates of the level shifts and the CMFB
     - 3.2 to 6.9
     - 0.00

The own row wiring_symmetry of ``signoff/core.toml`` holds the worst of these
at 1 (the bench ``symmetry``). measure.symmetry pairs every net whose name
ends in p with the same name ending in n, leaves out the bias lines VBP, VBN,
VCP and VCN, which are no differential pair, and fails on a missing file, a
netlist with no wiring lines, a garbled line or a pair with one side missing.
The core covered 27,720 um2 after this redraw (30,584 um2 before), and
27,872 um2 once its ports moved to its edges for the macro (signoff/core.toml
in the ``.ci/run`` of commit 8dd4185), and ``measure.kit_rules``
reads 10.5 um as the worst distance from N+ to a tie.

The symmetric core costs 1.2 to 1.3 deg of differential margin (ff, 125 C,
1.32 V: 62.7 to 61.5 deg; ss_125C_1v08: 69.1 to 68.1 deg, ``signoff sim
crossings/crossings.toml stability``). Swapping one group of couplings into
the old extraction at a time traced it to stray couplings that the old
layout had and the new one has not: X to OUT fell from 14.1 to about 6 fF
and the output gates to OUT from 23.5 to about 18 fF, each worth about
0.3 deg of extra compensation, and the output gates carry about 10 fF more
to the supplies.

Magic writes every finger as a device of its own (251 MOS fingers, which
merge into 78 devices), and with them the stage benches ran 2.4 times as long
as on the schematic. ``make layout`` therefore takes signoff's extraction
(``signoff extract layout/extract.toml core``) and ``layout/merge_fingers.py``
joins the fingers on the same nets, model and length into one device with the
summed width, ng and junction areas, keeping every capacitor. Both
configurations simulate that netlist (``extracted`` in ``signoff/pgsh.toml``
and ``signoff/core.toml``).

Note that signoff maps schematic names of the core's inner nets (xamp/gpp)
to the extracted ones (xamp_gpp) in a deck's own lines, but not in an
included file. ``benches/stage.inc`` therefore names them as the extracted
netlist does, so the stage decks run only on the drawn core.

Drawn sampler, clkgen and bias
------------------------------

``layout/sampler.tcl`` draws the sampler. The capacitor array is 8 by 5
units at a 17.5 um pitch, and each half holds a 3 by 3 block: Cs on the four
corners of a 2 by 2 square, Cf1 beside them in the middle row and Cf2 to Cf4
in the outer column, with a ring of dummy units round it. Every unit sits on
the middle row or is paired about it, and the n half is the mirror image of
the p half, so Cs and every Cf combination share one centroid. A VSS grid on
TopMetal1 runs in every gap and round the ring, and the top plates go up to
TopMetal2. The switches sit in one row below the array, each p switch
mirrored by its n twin, and the bottom-plate short is one finger a side with
its terminals swapped, with BP and BN crossing at the axis. VGP, VGN, OUTP and
OUTN are on the top edge, where the core abuts.

The sampler's own configuration, ``signoff/sampler.toml``, holds the ratio of
Cs to Cf of each range from an AC bench on the extracted sampler
(``benches/sampler_ratio.sp``), the VG-to-OUT coupling, the wiring symmetry
and the kit rules. Cf1 is trimmed 25 nm narrow on purpose (see Gain error by
term), so the ratio row compares the extracted ratio with the ratio of the
schematic's own unit sizes (4 x 12.85 / 12.825 at gain 4) and not with 4.
Every MIM unit couples about 1 fF from plate to plate in Magic's
extraction, the same on each unit, so the coupling row subtracts that of a
reference tile (one Cf1 unit among dummies, drawn by the same script) from
the extracted VGP-to-OUTP coupling.

Three things went wrong on the way, each found by the ratio row:

- Cf1 came out 12.83 um wide. The kit's generator centres a unit on its
  origin, and half of 12.825 um is off the 5 nm grid. Cf1 is now generated
  12.82 um wide with the last 5 nm of MIM and Metal5 added on its outer side.
- The first ratios read +0.047, +0.046 and +0.069% at gains 4, 2 and 1. The
  INP track ran under every VG and Cf top-plate riser and added 0.22 fF from
  VG to Cs, and VG's TopMetal2 crossed eight Cs plate edges but only one of
  Cf1's. INP and INN moved to the bottom edge, and VG now reaches Cf1 from
  above and below. The errors fell to +0.0013, -0.0009 and +0.0066%.
- Without the shield grid, two units 0.6 um apart coupled 0.11 fF from one's
  top plate into the other's bottom plate.

The grid costs VG wiring capacitance. VGP carries 56.4 fF of extracted
wiring a side (38.2 fF of it to VSS) against the schematic's estimate of
10 fF, and a variant without the grid had 41.9 fF but 0.124 fF of VG-to-OUT
coupling, over the 0.12 fF bound. With the extracted sampler and bias in the
stage, settle_g4 at ss_125C_1v08 reads 0.044% against 0.027% with the
schematic sampler (signoff sim of the settle bench, commit 66eb92d), and the
gain error at gain 4 at ff, 125 C, 1.08 V reads -0.109% against -0.101%
(gain bench at tt with its ``at`` points).

``layout/bias.tcl`` draws bias in rows: the rppd strings, the NMOS sinks and
cascodes, the IBIAS mirror with the boost replica and error amplifier, the
PMOS mirror and cascodes, and two rows of reservoirs. Every group has a
dummy at each end. Each resistor is one rppd array of equal segments with a
dummy segment at each end. Each joint adds two contact heads (70 ohm at
1 um), so the replica and tail resistors have shorter segments to keep
their value at 27 C, and LVS sees them 0.73 to 0.84% short in drawn length,
inside its 1%. The dividers keep exact ratios, so VCMO reads 0.43 mV below
the schematic's, whose heads are not split. ``signoff/bias.toml`` holds the
reference levels of the extracted bias against the schematic at the
operating point, within 2 mV (about three sigma of the dividers' own
mismatch). The first DRC run found 52 Metal2 errors, because Tcl's integer
division put the resistor joints half a strip off, and floating-point
halves fixed it. bias has no p and n pair of nets, so the symmetry script
finds nothing to measure there and the configuration holds no symmetry row
(on the pending list).

``layout/clkgen.tcl`` draws clkgen with its two phase paths as mirror images
about one axis, and the units that only P1 has (the advanced phase and ctrl's
clock) in slots that stay empty on the P2 side. The boosted PMOS sit in an
N-well on VBST apart from the VDDD well, each delay resistor is two folded
rppd segments so both ends lie under their inverters, the eight flying
capacitors are 2 by 2 a side, and the reservoir is split into two halves
either side of the axis. ``signoff/clkgen.toml`` lists clkgen with the drawn
bias as a second leaf, because the pump that makes VBST is in clkgen, and
holds the shortest non-overlap at ff_m40C_1v32 and the boost level at
ss_125C_1v08 and ff_m40C_1v32 from a transient deck of the two blocks
(``benches/clkgen_block.sp``). clkgen has no p and n pairs by name, so its
symmetry row names its pairs (``--pairs``) and leaves out the nets whose
drivers differ by design (P1B against P2B, the P1-side inverters that also
drive the advanced phase).

The drawn wiring slowed clkgen's delay chain. With the extracted clkgen in
the stage, the longest gap between P1 and P2 read 2.19 ns at ss_m40C_1v08
and 2.01 ns at ss_125C_1v08, past the 2 ns of the clock_nonoverlap_max row
(0.5 ns of margin on the schematic). The first drawing read 2.47 ns, and
folding the resistors and moving gate risers away from their own outputs
brought it to 2.19 ns. Two circuit changes then re-centred the gaps:

- The feedback delays lost their two small buffer inverters, which only
  restored the edge, and their capacitors went from 5 um to 3.5 um units.
  This shortens the gap from the fall of P1 to the rise of P2.
- The P1 launch delay went from a 5 um to a 4 um unit. It sets the other
  gap, from the fall of P2 to the rise of P1, which was the longer one, and
  the lead of P1A over P1.

With both, the stage's clkgen bench reads gaps of 0.749 to 0.760 ns at
ff_m40C_1v32, 1.025 to 1.039 ns at tt_27C_1v20 and 1.569 to 1.592 ns at
ss_m40C_1v08, and a P1A lead of 0.674 ns at ff_m40C_1v32 (signoff sim of
the circuit of commit 88abf3b). The smaller units moved the top-plate
riser in, or its TopMetal1 left a 0.4 um notch beside the plate (TM1.a).

The extracted bias also broke the operating point of the clkgen bench at
ss_m40C_1v08: its supplies ramp from zero while IBIAS was a constant 10 uA,
and with the extracted dividers' extra nodes ngspice stopped at the first
time point. IBIAS now ramps with the supplies, as a reference current would.

The first ``.ci/run`` with every block extracted (commit 8ed69f4, stopped
after its stage benches had shown two misses) found two problems that the
schematics had hidden:

- settle_g4 read 3.93% at ss_m40C_1v08. The settle deck takes the value at
  the end of a hold stretched by 400 ns as the settled reference, and that
  value had moved by 25 mV. While CLK stops, nothing refreshes VBST, and the
  boost replica's 50 uA pulls it down by about 1 V/us (1.33 V to 0.87 V over
  450 ns at ss_m40C_1v08). The bottom-plate short, gated by P2H, then barely
  conducts at -40 C, and the input, which the deck kept moving every 100 ns,
  reaches the plates through the input TGs' drain-source coupling, which the
  extraction puts at 22.6 fF a side (the Metal1 stripes of their 12
  fingers). Two diagnostic runs of the same deck in ngspice outside signoff
  showed it: with VBST held at 1.336 V the stretched hold read +0.6002 V
  like the regular holds, and with the TG coupling removed but the droop
  left in it read +0.5998 V. The settle deck now holds its input still
  during each stretched hold, so the reference is a settled value again
  (0.0026% at ss_m40C_1v08 and 0.031% at ss_125C_1v08, signoff sim). The
  held output during a stopped clock is a limit of the design, and the
  datasheet gives it.
- The start-up common mode at ff_m40C_1v32 settled 21.7 mV below VCMO, past
  the 20 mV window of the startup bench. The startup bench at that corner
  (signoff sim) read -16.3 mV with clkgen's schematic, and -20.0 mV with
  clkgen extracted but the core as drawn before the macro moved its ports,
  so the extracted clkgen moves it by about 5 mV and the core's new edge
  wiring by about 2 mV. The stage ran clkgen's schematic in the next CI
  run. The CMFB replica was then widened (design failures, Output common
  mode off VCMO with every block drawn), and the stage runs clkgen's
  extraction since commit 9e9da4b.

The next ``.ci/run`` (commit 4fe38ed, clkgen's schematic in the stage and
the still input in the stretched holds) met every row that had a figure, but
mismatch sample 6 of the gain bench at tt_27C_1v20 lost its operating point
(gmin and source stepping failed, then the transient operating point stopped
at node ibias), so the three 16-sample gain rows had no figure and
signoff/pgsh.toml ended with SIGNOFF FAIL. A nodeset of IBIAS's diode, VCMO
and VCMI in the stage fixture did not mend it (signoff sim of the gain bench
at tt_27C_1v20 with six samples) and was not kept. The stage fixture now
skips ngspice's direct Newton step (design failures, Operating point lost
at one mismatch draw).

Each drawn block's slowdown was measured on the gain deck at tt with its two
``at`` points (three runs, ``signoff sim``, the machine shared with layout
runs of other blocks): 413 s with the schematic sampler and bias, 455 s with
the extracted bias and 380 s with both extracted. The spread is that of the
machine's load, and no slowdown shows above it. clkgen's extraction was
measured later on the gain deck at tt_27C_1v20 alone (the decks of the
``signoff sim`` run before it went in and of the ``.ci/run`` of commit
18aab16, run side by side in ngspice outside signoff while a crossing run
shared the machine): 135 s of processor time with it against 124 s with the
schematic, 9% more.

Macro
-----

``layout/pgsh.tcl`` reads the GDS of the four drawn blocks and ctrl's routed
GDS, places them, wires them with straight Metal3 and Metal4 tracks and
straps the supplies on TopMetal1 and TopMetal2, labels the ports and writes
the macro's GDS and LEF. The sampler sits under the core, so VG and OUT pass
between them where the two abut. For that the core's VGP and VGN now leave
through its bottom edge on TopMetal2 and OUTP and OUTN on Metal5 at the
sampler's x, OUT also leaves through the top edge for the macro's output
pins, and the core's other ports run out to both side edges so it stays
mirror-symmetric. The seam adds 0.037 fF of VG-to-OUT coupling a side.

``signoff/macro.toml`` holds DRC, LVS and the LEF of the macro, and the gain
error at gain 4 on the whole extracted macro at ss_125C_1v08 and at ff,
125 C, 1.08 V. A run of that deck takes about twice as long as the stage's
gain deck (249 s against 122 s at ss_125C_1v08, with another run beside it),
so it holds only those two points. Before the clkgen changes above, the
macro read -0.182% and -0.222% there, against -0.111% and -0.151% for the
stage with clkgen still a schematic. The difference was not split further.

Three faults of the first macro were found by LVS or by reading the GDS:

- Magic names the cells that its generators make in the same way in every
  run, so the blocks brought different cells under one name (nine names,
  eight of them with other contents). The blocks are now read with ``gds
  unique yes``, and an XOR of each placed block against its own GDS came out
  empty.
- A wire helper drew zero-width wires when its coordinates came right to
  left, which left VDDD, CLK and GAIN open.
- The P2B and P2H branches from clkgen had no via where they join their
  vertical tracks.

Phase margin at the hot ff crossings
------------------------------------

The output devices are wide for the gain at the swing ends, and their gate
load behind the level shifts pulls the second pole in. With 4 um nulling
resistors the differential margin at gain 1 was 55.6 deg at ff, 125 C,
1.32 V and 56.2 deg at 1.08 V, and the common-mode margin 55.7 deg, while the
design targets are 60 and 55 deg. The resistor is the cheapest lever, since
it costs no gain at the swing ends. A 12 um by 2 um rppd (about 1.6 kohm)
puts its zero near 230 MHz, close to p2, and the sweep below (``signoff sim
crossings/crossings.toml stability``, the old core with the resistor length
edited in the run's deck, ngspice outside signoff) settled on it:

.. list-table:: Margin at gain 1, differential / common mode (deg)
   :header-rows: 1

   * - Rz length
     - ff_125C_1v32
     - ff_125C_1v08
     - ff_m40C_1v32
     - ss_125C_1v08
     - ss_m40C_1v08
   * - 4 um
     - 55.6 / 55.7
     - 56.2 / 55.7
     - 58.1 / 57.0
     - 60.4 / 62.5
     - 61.9 / 63.1
   * - 8 um
     - 59.5 / 59.2
     - not run
     - 63.1 / 61.7
     - 65.1 / 66.7
     - 67.9 / 68.8
   * - 12 um
     - 62.9 / 62.5
     - 63.2 / 62.2
     - 66.8 / 65.7
     - 69.3 / 70.6
     - not run
   * - 14 um
     - 64.3 / 64.0
     - 64.7 / 63.6
     - 67.9 / 67.3
     - 71.0 / 72.4
     - not run

With wcs resistors at ff, 125 C the zero moves down and the margin rises
(69.2 deg at 1.08 V and 68.9 deg at 1.32 V, ``signoff sim
crossings/crossings.toml stability --corner ff_m40C_1v32_wcs --at temp=125
--at vdd=1.08,1.32``), so the bcs crossings bind. The own rows
pm_g1_ff_125C_1v08, pm_g1_ff_125C_1v32, pm_cm_ff_125C_1v08 and
pm_cm_ff_125C_1v32 hold both margins there in CI, at the specification's
limits.

Gain control and gain 2
-----------------------

Cf2 has its own range switches and park switches on SW2 and SW2_N, and Cf3
and Cf4 share SW34 and SW34_N, so gain 2 puts Cf1 and Cf2 in the loop (beta
0.30) and parks Cf3 and Cf4 on VCMI. ctrl (rtl/ctrl.sv) runs on CKI, two
inverters from clkgen's p1 node, so its edges are sharp whatever the CLK pin
does, and the range switches move about 0.5 to 1 ns into p1, after the next
stage has taken the held sample. Each GAIN bit passes two flops, and a third
pair holds the previous synchronised code. A code is applied only when two
successive synchronised codes agree, so the 00 or 11 that a change between
1 and 2 can show at one edge never reaches the switches. The switches
therefore follow GAIN at the fourth rising CKI edge (the fifth if the change
falls in a setup window), and the same holds after the release of RST_N.

RST_N resets every flop directly, through one input buffer, and its release
has no synchroniser. At the first edge after a release, every flop but the
first synchroniser stage already sees its reset state at D (the later stages
see 00, the switch registers the decode of an agreed 00, which is gain 1,
and the GAIN_Q flops the decode of gain 1), so a release inside a recovery
window cannot change them. The input buffer makes one sharp release edge for
all ten flops, however slowly the pin ramps. ctrl had a two-flop release
synchroniser before, and 12 flops in 47 cells with a buffer on every port.
Its 562 transistors were 73% of a stage deck's devices, and a gain deck at
tt took 100 s with them against 23 s with ctrl replaced by resistors to
fixed levels (ngspice outside signoff), so ctrl set most of CI's processor
time. Without the release synchroniser, ctrl has 10 flops in 40 cells and
462 transistors, and the stock flow routes it with no violation, with
4.15 ns of setup slack and 0.074 ns of hold slack at a 50 ns clock and a 5%
derate (``make flow``). Hold repair now aims at a 0.05 ns margin in place of
0.1 ns. With 0.1 ns it put three delay cells (24 transistors) on the
synchroniser's flop-to-flop paths, whose slack without them is 0.074 ns.

A first cut without any port buffers (466 transistors) ran the gain deck at
tt in 85 s of processor time a run for the same twelve samples, against
111 s before, and in 72 s for the ten samples of the shorter deck below
(``signoff sim`` of gain at tt_27C_1v20 with its two 125 C points, three runs
at once). Its CI run failed device_stress, see the design failures.

OpenROAD's ``write_cdl`` writes the routed netlist in the kit cells' pin
order (flow/cdl.tcl). flow/cdl.py only checks that every used cell has the
same pin order in the kit's CDL and SPICE files, writes the top line in the
order the stage instantiates, and names the supply VDDD. ``bash rtl/cells.sh``
runs that netlist alone as transistors at 10 MS/s with 1 ns clock edges
through GAIN 0, 1, 2, 3, 1, 0, 2, 0, with the change from 1 to 2 skewed so
that one edge captures 00, and checks the switches, their complements and
GAIN_Q after every edge (792 checks, no failure, tt). That deck uses
trapezoidal integration at reltol=1e-4, because with 1 ns edges straight into
the flops every Gear setting tried stopped with 'timestep too small'; with a
75 ps clock the stage-deck options ran through. This is one more reason for
CKI.

Gain 2 is folded into the decks that exist, so no deck was added for it:

- gain holds four samples at gain 1 (the synchroniser latency after the
  reset release: 0, +0.6, -0.6 and +0.3 V), and full scale of both signs at
  gain 2 and at gain 4 (two samples each). Every range ends on a level other
  than 0, so a range that started a sample early or late would show in the
  fit of one of them. With two samples a range's line goes through both, and
  at tt its figures moved by under 0.0003% against three samples a range
  (gain 4: 0.0138% against 0.0136%; ``signoff sim`` of gain at
  tt_27C_1v20). Before the release synchroniser went, gain 1 held six samples
  (0, +0.6, -0.6, +0.3, 0 and -0.3 V). At tt the four-sample fit reads
  -0.0220% against -0.0219%, and at 125 C and 1.08 V -0.0661% against
  -0.0655% (``signoff sim`` of gain at tt_27C_1v20 with its own points).
- settle runs its first four holds at 20 MS/s while ctrl leaves reset, then
  twelve alternating steps at gain 4 ending in a hold stretched
  by 400 ns, then seven at gain 2 ending in a second one. The first gain-2
  hold is left out of error_g2_pct, because it follows the stretched hold and
  carries the recovery from it (about 5 mV at tt), which the clock-gap
  benches cover.
- function changes GAIN six times, once in each direction between each pair
  of ranges, at mid p1, mid p2, 1 ns before a CLK fall and 2 ns before a rise
  (the last two as two-bit changes), and takes the ideal gain of each held
  sample from GAIN_Q.
- stress keeps its cases, and its first gain-4 case holds one sample at gain
  1 before two at gain 4. It starts two samples earlier than before the release
  synchroniser went.

The logic bench (rtl/ctrl_tb.sv) runs ctrl around the model with GAIN
changing between every pair of ranges in both directions at offsets of 1 to
99 ns into the period, skewed two-bit changes across an edge, glitches, and
resets in p1, in p2 and with a change pending. It checks that every held
sample is at the old or the new gain, at the new one from the fourth edge,
and that GAIN_Q names it. With the agreement stage removed from a copy it
reports 42 failures. The planted fault tests/faults/ctrl_range_phase.patch
clocks the range-switch flops on the falling edge and gives 51 failures.

The function bench also prints how long the held output stays within 0.1% of
full scale after the rising CLK edge, apart for samples followed by a change
of gain (held_ns, held_change_ns). A change moves the switches only once p1
has begun, so both figures are the delay from CLK to the start of the p1
reset.

Gain error by term
------------------
During p2 the virtual-ground nodes VGP and VGN float, so the charge that the
fall of P1A leaves on them is kept until the held sample is read. With r =
Cf/Cs (1/4 at gain 4), every held sample obeys

.. math::

   r\,V_{out} = V_s + (1 + r)\,\Delta V_{vg} + r\,V_{out,0} + \Delta Q / C_s

where V\ :sub:`s` is the differential input sampled on the bottom plates,
ΔV\ :sub:`vg` the change of the differential virtual ground from the
sampling instant to the read instant, V\ :sub:`out,0` what the p1 reset
leaves on the output, and ΔQ the charge that moved onto the rest of the node
(Cp, any coupling, injected charge). The slope of each part over the input
levels is one term of the gain error, and the terms add up to the gain
bench's figure exactly. Every figure below is from the extracted core.

How the terms are measured
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/gain_terms.sp`` is the gain deck with the virtual grounds, the
bottom plates, P1A and P1H saved, and six more gain-4 samples
(+0.15, +0.15, -0.15, -0.15, 0 and 0 V), which repeat each level after a
different predecessor. Its first seven samples are the gain deck's, so it
prints the same gain errors. ``measure/gain_terms.py`` reads the sampled
values at the quietest point between the falls of P1A and P1H, where the
top-plate switch is off and the input TGs are still on, and the held values
0.2 ns before the rising CLK edge, as ``measure/gain.py`` does. It then
splits the error along the line through the three gain-4 levels of the gain
bench (+0.15, -0.15 and 0 V):

- ``vg_pct`` is the finite-gain-plus-settling term through Cs and Cf.
- ``cp_pct`` is the same virtual-ground change through Cp. Cp/Cs is fitted
  from the charge on the rest of the node against VG over each hold, where VG
  moves by up to 130 mV.
- ``other_charge_pct`` is the rest of ΔQ, that is injected or
  signal-dependent charge and any VG-to-OUT coupling.
- ``settling_pct`` is the output that is still to come at the read instant,
  from three points 2 ns apart on a single pole.
- ``memory_pct`` is what the previous held output adds to the figure, from a
  fit of every gain-4 sample against its input and the previous output.

``benches/gain_terms_static.sp`` is the openloop bench's circuit with its DC
sweep written out, and the same script reads from it the virtual-ground term
that the static transfer gives at the held outputs (``static_vg_pct``). In
that bench the output gates follow X through 10 Mohm, so it holds the finite
gain of the op-amp without the level shifts. ``make gain-terms`` runs both
benches at ss_125C_1v08 and ff_125C_1v08 (``TERMS_CORNERS`` takes any corner
of ``crossings/gain_terms.toml``, which adds the two benches to the crossing
configuration), and CI does not run it.

Terms at the two hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the circuit of commit aa6cc3c, before the change below, by ``signoff sim
crossings/gain_terms.toml gain_terms --corner NAME --samples 0`` and the same
with ``gain_terms_static``, extracted core:

.. list-table:: Gain error of gain 4 by term (%)
   :header-rows: 1
   :widths: 30 12 12 46

   * - Term
     - ss_125C_1v08
     - ff_125C_1v08
     - Run
   * - Gain error, gain bench
     - -0.296
     - -0.330
     - ``gain_terms``, ``error_pct`` (equal to ``gain``, ``error_g4_pct``)
   * - Finite gain at the swing ends, static
     - -0.099
     - -0.101
     - ``gain_terms_static``, ``static_vg_pct``
   * - Level shifts (output gates floating in p2)
     - -0.154
     - -0.182
     - ``gain_terms``, ``vg_pct`` less ``static_vg_pct`` and ``settling_pct``
   * - Timing of the held sample (settling at the read instant)
     - -0.015
     - 0
     - ``gain_terms``, ``settling_pct``
   * - Cp through beta (Cp/Cs 0.100 and 0.125)
     - -0.021
     - -0.028
     - ``gain_terms``, ``cp_pct`` and ``cp_ratio``
   * - Top-plate and range switches, signal-dependent charge
     - under 0.005
     - not run
     - diagnostic variants, table below
   * - VG-to-OUT coupling
     - 0
     - 0
     - no capacitor between a VG and an OUT net in ``build/extracted/core.spice``; the sampler's schematic has none
   * - Rest of the charge, not isolated
     - -0.013
     - -0.019
     - ``gain_terms``, ``other_charge_pct``
   * - Sampled input
     - +0.004
     - -0.001
     - ``gain_terms``, ``input_pct``
   * - Reset residue on the output
     - +0.001
     - -0.000
     - ``gain_terms``, ``reset_pct``
   * - Memory of the previous held output
     - +0.000
     - -0.000
     - ``gain_terms``, ``memory_pct`` (coefficient -1.1e-5 and 8.0e-6)

The static finite gain is the term that the budget names. Its -0.10% is less
than the 0.14% that 72 dB at the swing ends suggests, because the line
through +0.6, -0.6 V and 0 takes the average gain over the swing and not the
gain at the ends. Cp/Cs is fitted at 0.100 at ss (wcs capacitors) and 0.125
at ff (bcs), which is about 110 fF at both, under the 150 fF budget.

The level-shift term is the part that no budget line named, -0.15% at ss and
-0.18% at ff, 125 C, 1.08 V. In p2 the output gates float on their
level-shift capacitors. We read the term as the output swing coming back onto
them through the output devices' gate-drain capacitance, so that X must move
further than at DC to hold the output. In situ the op-amp makes about 65 dB over the swing against
about 74 dB static. The openloop bench and the model's open-loop fit both tie
the gates to X, so neither sees it. The diagnostic variants below show that
the term falls in proportion to the level-shift capacitance (at ss, -0.154,
-0.080 and -0.036% with 3, 6 and 12 units a gate).

The held sample is read 0.2 ns before the rising CLK edge, while P2 is still
high. At ss and 125 C the output is still 0.015% short of its final value
there, and at ff it has settled.

The top-plate switch (P1A) passes VCMI at both ends of the range, so its
channel charge does not follow the signal. Doubling it moved the sampled
input by 0.005% and left the rest of the charge where it was. At gain 4 the
range switches are off with their gates at VSS, so they only add junction and
overlap capacitance to Cp. Doubling them raised Cp/Cs from 0.100 to 0.123 and
moved the gain error by -0.008%, all of it through Cp.

The VG nets of the drawn core have 2.2 to 4.3 fF of wiring to the fold nodes
and the tail, and 1.2 aF to XN, but nothing to an output. The sampler is a
schematic with its wire loads to VSS only. The coupling term is therefore
zero on today's stage, and it becomes a real term once the sampler and the
core are drawn together.

A charge of -0.013 to -0.019% stays after Cp. It does not move with either
switch, nor when the VG wiring to the fold nodes is removed (Cp/Cs then falls
from 0.100 to 0.095, so that wiring acts as Cp), and we have not isolated it
further. Note that Cp is fitted over
the whole hold, so a VG capacitance that differs between the slewing start
of p2 and its settled end lands here.

The repeated levels show no memory worth a line. The previous held output
moves the next one by about 1e-5 of itself, which fits the p1 shorts of X and
of the output gates clearing the differential charge of the level shifts
every cycle.

Diagnostic variants
~~~~~~~~~~~~~~~~~~~

Each variant is a copy of the worktree with one change, run by the same
``signoff sim crossings/gain_terms.toml gain_terms`` command. A change of
core devices is made in both ``circuit/opamp.sp`` and the copy of
``build/extracted/core_merged.spice`` (parallel units with the drawn units'
size), so that signoff's match of the two holds, and a change of wiring in
the copy of the extracted netlist alone. None of them is part of the design.

.. list-table:: Diagnostic variants, gain 4 (%)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Variant
     - ss error
     - ss ``vg_pct``
     - ff error
     - ff ``vg_pct``
   * - As drawn (3 level-shift units per gate)
     - -0.296
     - -0.267
     - -0.330
     - -0.282
   * - 6 level-shift units per gate
     - -0.202
     - -0.191
     - not run
     - not run
   * - 6 level-shift units, 2 refresh units
     - -0.194
     - -0.185
     - -0.224
     - -0.190
   * - 12 level-shift units per gate
     - -0.114
     - -0.146
     - -0.166
     - -0.142
   * - Top-plate switch 12 um (6 um drawn)
     - -0.298
     - -0.274
     - not run
     - not run
   * - Range switches 24 um (12 um drawn)
     - -0.304
     - -0.270
     - not run
     - not run
   * - VG wiring to the fold nodes removed (11.5 fF)
     - -0.295
     - -0.267
     - not run
     - not run

With 12 units the refresh capacitor no longer resets the level shift in one
p1 (a share of 1 in 13), and the output left by the reset and the memory
grow (``reset_pct`` +0.047%, ``memory_pct`` +0.037% at ss). Gain 1 then
reads +0.107% at ss, so that variant only shows the trend.

Cutting the level-shift term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Outside the core, the term can be cut but not removed. With it, the gain
error of gain 4 spans -0.13 to -0.33% over the corners and crossings, and no
corner comes near +0.24%. We therefore draw Cf1 (XCFP1, XCFN1 in
``circuit/sampler.sp``) 25 nm narrower, 12.825 by 12.85 um. That raises the gain of gain 4 by 0.19% and the gain of
gain 1, where Cf1 is one of four units, by 0.05%. The unit keeps the kit's
grid, and it still matches the other units as area does, because the edge
term of cap_cmim is under 1% of its area term. The diff:

.. code-block:: diff

   -XCFP1 VGP OUTP cap_cmim w=12.85u l=12.85u
   +XCFP1 VGP OUTP cap_cmim w=12.825u l=12.85u
   -XCFN1 VGN OUTN cap_cmim w=12.85u l=12.85u
   +XCFN1 VGN OUTN cap_cmim w=12.825u l=12.85u

.. list-table:: Gain error with Cf1 at 12.825 um, gain bench (%), extracted core
   :header-rows: 1

   * - Corner
     - Gain 1 before
     - Gain 1 after
     - Gain 4 before
     - Gain 4 after
   * - ss_125C_1v08
     - -0.109
     - -0.061
     - -0.296
     - -0.103
   * - ff_125C_1v08
     - -0.129
     - -0.081
     - -0.330
     - -0.138
   * - tt_27C_1v20
     - -0.073
     - -0.025
     - -0.186
     - +0.008

The figures after are from ``signoff sim crossings/crossings.toml gain
--corner ss_125C_1v08,ff_125C_1v08,tt_27C_1v20 --samples 0``, and those
before from the same run on the earlier circuit (tt_27C_1v20 from the
``gain_terms`` bench, whose first seven samples are the gain deck's). With
the change, settle reads 0.0222% at ss_125C_1v08 (limit 0.1%, 0.0223% before)
and sfdr 79.31 dB at ss_m40C_1v08 (limit 62 dB, 79.18 dB in the last CI run),
from ``signoff sim crossings/crossings.toml settle --corner ss_125C_1v08`` and
``... sfdr --corner ss_m40C_1v08``.

Over every corner and crossing the two ranges read as below, from
``signoff sim crossings/gain_terms.toml gain_terms --corner ... --samples 0``
before and after the change (the gain errors of the ``gain_terms`` bench are
those of the gain deck, since its first seven samples are the same). Gain 4
now spans -0.138 to +0.066% and gain 1 -0.081 to -0.002%, within 0.24% at
every one. After the change ``other_charge_pct`` reads +0.175 to +0.186%,
because the trimmed ratio lands in the rest of the charge, as the script
takes Cs/Cf as 4.

.. list-table:: Gain error at every corner and crossing (%), ``gain_terms`` bench, extracted core
   :header-rows: 1

   * - Corner
     - Gain 1 before
     - Gain 1 after
     - Gain 4 before
     - Gain 4 after
   * - tt_27C_1v20
     - -0.073
     - -0.025
     - -0.186
     - +0.008
   * - ss_125C_1v08
     - -0.109
     - -0.061
     - -0.296
     - -0.103
   * - ss_m40C_1v08
     - -0.063
     - -0.015
     - -0.161
     - +0.033
   * - ff_m40C_1v32
     - -0.061
     - -0.012
     - -0.147
     - +0.046
   * - ff_125C_1v08
     - -0.129
     - -0.081
     - -0.330
     - -0.138
   * - ff_125C_1v32
     - -0.094
     - -0.046
     - -0.233
     - -0.041
   * - sf_m40C_1v08
     - -0.069
     - -0.021
     - -0.178
     - +0.016
   * - fs_m40C_1v08
     - -0.070
     - -0.021
     - -0.173
     - +0.020
   * - ss_m40C_1v32
     - -0.050
     - -0.002
     - -0.128
     - +0.066
   * - sf_m40C_1v32
     - -0.054
     - -0.006
     - -0.139
     - +0.056
   * - ss_m40C_1v08_bcs
     - -0.076
     - -0.027
     - -0.185
     - +0.008
   * - ss_125C_1v08_bcs
     - -0.127
     - -0.078
     - -0.323
     - -0.131
   * - ff_m40C_1v32_wcs
     - -0.052
     - -0.004
     - -0.132
     - +0.062

A trim of this kind centres the error and keeps the corner spread, which is
about 0.2% at gain 4. It must be set again whenever the op-amp changes. It
also leaves the model short of the level-shift term until the model carries
it (below).

To remove the term, the core needs larger level shifts: each of xclsp, xclsn,
xclnp and xclnn from 3 to 6 cap_cmim units of 12.85 um (1.5 pF a gate), and
each refresh capacitor (xcrp, xcrn, xcnp, xcnn) from 1 to 2 units, so that
the p1 share stays at 1 in 4. In the diagnostic variant above this halves the
level-shift term and gives -0.194% at ss_125C_1v08 and -0.224% at
ff_125C_1v08 without the trim, so the trim would then go to about half its
size. The variant is not ready to draw as it stands, though. In the same
copy, ``signoff sim crossings/crossings.toml stability --corner
ff_125C_1v08`` reads pm_g1 63.2 deg and pm_cm 62.2 deg (63.1 and 62.2 deg as
drawn), but settle at ss_125C_1v08 reads 0.059% (0.022% as drawn), and its
first and tenth held samples differ by 0.245 mV, past the 0.2 mV of the
refreshed_start row. We have not traced this yet, and the preset levels of
the charge-held nodes in ``benches/stage.inc`` are the first suspect. That
work belongs to the redraw of the core, which would add 16 units of about
166 um2 each.

What the model must carry
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's op-amp error (``ERROR_C0`` to ``ERROR_C3``) is fitted to the DC
sweep of ``model/openloop.sp``, whose output gates follow X, so it carries
the static finite gain only. For the model to follow the stage, it must
carry:

- the level-shift term, as the op-amp error fitted with the gates floating,
  or as a factor on ``ERROR_C1`` and ``ERROR_C3``. The in-situ
  virtual-ground term is 2.7 times the static one at ss_125C_1v08 and 2.8
  times at ff_125C_1v08 (``vg_pct`` over ``static_vg_pct``).
- Cp through beta, which ``BETA_G1`` and ``BETA_G4`` from the AC run of the
  p2 network already hold.
- the rest of the charge, -0.013 to -0.019% at gain 4, as a factor on
  ``GAIN_G4``.
- the Cf1 trim, which ``GAIN_G1`` and ``GAIN_G4`` pick up from the AC run.

Settling at the read instant is in ``TAU_G4``. The memory and the reset
residue are under 0.002% at both corners and need no parameter.

What the model carries
~~~~~~~~~~~~~~~~~~~~~~

model/openloop.sp now measures the share of the X swing that reaches each
output gate with the gates floating (an AC run at 300 kHz, where the 10 Mohm
ties are far above the level shifts' impedance and the output stage's gain is
still flat): 0.165 for the PMOS and 0.463 for the NMOS at tt_27C_1v20. Its DC
sweep then moves each gate by that share of the X swing about the balance
point, so the fitted transfer f(v) holds the level-shift term. The in-situ
open-loop gain reads 69.9 dB against 79.7 dB with the gates tied to X
(``signoff sim signoff/pgsh.toml model --corner tt_27C_1v20``), and the
agreement with the stage went from 0.705 mV to 0.139 mV there. The rest of
the charge (-0.013 to -0.019% at gain 4) is not carried.

The aim of 0.3 mV held at tt_27C_1v20 and ff_m40C_1v32 but not at
ss_125C_1v08, where the model bench of the CI run of commit 3be3cec read
0.80 mV, the worst sample being a full-scale gain-4 sample. There the model's
gain error at gain 4 was -0.218% against -0.089% in the gain bench. The
difference was settling. The model settled with one time constant taken
from the loop's crossover, 1/(2 pi f_c), which was 7.1 ns at gain 4 there,
while the stage settles faster, because the nulling zero sits near p2. A
20 mV step on the bottom plates of the p2 network (model/loop.sp) settles
at gain 4 with 3.55 ns at tt against 5.24 ns from the crossover, and at
gain 1 it rings (4% overshoot at tt). The model now takes each range's time
constant from that step, from the last times the error passes 30% and 1%,
so that the ringing counts by its envelope. At ss_125C_1v08 this gives
4.72 ns at gain 4, a model gain error of -0.084% against -0.088% in the
gain bench, and an agreement of 0.051 mV (``signoff sim signoff/pgsh.toml
model --corner ss_125C_1v08``, before the last CI run).

Model
-----

model/pgsh.sv samples at the fall of p1a, slews and then settles in p2
towards the static solution of the hold network, and returns to its reset
level in p1. The static solution comes from charge conservation on the
virtual grounds: the held output v satisfies v = G s + f(v)/beta, with G the
charge gain Cs/Cf and f(v) the op-amp input that output v needs. The model
bench (model/bench.py) takes every parameter from block simulations of the
same netlists at the corner:

- clkgen with the kit buffer gives the delays of p1a, p2 and p1 from CLK.
- The op-amp's DC sweep in the p2 state, with the output gates at their
  measured share of the X swing, gives f(v) as a cubic over +-0.65 V, and a
  0.4 V input step gives the slew rate.
- An AC run of the p2 network gives beta from the virtual grounds against the
  outputs and G from a source on the Cs bottom plates, for each of the three
  gains. A 20 mV step on the bottom plates gives each range's settling time
  constant.

The same bench then runs the stage and the model behind ctrl on 15 steps
(full scale of both signs at every gain, and a change of gain in each
direction between gain 1 and the others) and prints the worst difference of
the held outputs. The planted fault tests/faults/cf_unit_size.patch draws one
Cf unit of gains 1 and 2 14.85 um wide, which the own row
model_gain_error_g1 catches.

The long records run on the model with ``make model-records`` (parameters
from a model bench run at tt_27C_1v20). The model's spectrum carries only the
nonlinearity of the op-amp's static transfer, so its SFDR says nothing about
the sampling switches, whose distortion only the 64-sample transistor record
shows.

Crossings
---------

``crossings/crossings.toml`` includes ``signoff/pgsh.toml`` and adds nine
crossings that the locked corners leave out: ff at 125 C and 1.08 and 1.32 V,
sf and fs at -40 C and 1.08 V, ss and sf at -40 C and 1.32 V, ss transistors
with bcs passives at -40 and 125 C and 1.08 V, and ff transistors with wcs
passives at -40 C and 1.32 V (sf and fs with typical passives). ``make
crossings`` runs every bench there through ``signoff sim``, with the
project's post scripts. The tables below are made by ``doc/crossing_table.py``
from the run folders of such runs, with the benches switches, clkgen,
openloop, stability, noise, gain, settle, function, stress, sfdr and startup
(the longer gap, power and 20 MS/s decks were left out). Rows that hold only
at one corner or need mismatch samples are not in them.

With every block drawn
~~~~~~~~~~~~~~~~~~~~~~

The table below is from one run of ``make crossings JOBS=8`` on commit
a33f910, the circuit of the ``.ci/run`` of commit 18aab16, with the core,
the sampler, clkgen and bias extracted in every stage bench (every bench of
signoff/pgsh.toml at the nine crossings, 180 runs, 94 minutes on 8 cores and
42,844 s of run time summed over its runs by doc/run_times.py; two
gain-deck runs of ngspice, and a layout build, two block sign-offs and the
planted faults of signoff/pgsh.toml in a clean clone shared the machine
for parts of it). It is made by ``doc/crossing_table.py`` from
build/crossings. Rows that hold only at one corner, carry an ``at`` or need
mismatch samples are not in it; the phase margins at ff, 125 C are held in
CI by their own rows, and the model bench is not part of ``make crossings``.
Every run ended, and every row that the stage with only the core drawn met
at the crossings (``make crossings`` on commit 2f1c89b) is met again.

.. include:: crossing_final.rst

Three rows miss:

- device_stress reads 1.648 V at ss, -40 C, 1.32 V and 1.622 V at sf, -40 C,
  1.32 V (1.641 V and 1.625 V on commit 2f1c89b). In both the worst is the
  drain-source voltage of the upper NMOS of a two-high stack in ctrl's
  a22oi_1 cell (``x_26_``), from the cell's output to the stack's middle
  node, at the switch move. The locked corners reach 1.583 V
  (ff_m40C_1v32). It is listed in signoff/pending.
- boost_level reads 1.159 V at ff, 125 C, 1.08 V, as before, under the
  project's floor of 1.2 V, with every switch row met there (listed).
- settle_g1_20m, the stretch row at 20 MS/s, misses at five crossings
  (worst 0.382% at sf, -40 C, 1.08 V). It gates nothing and is the work of
  the fast speed mode.

The sfdr deck at ss, -40 C, 1.32 V, which stopped with 'timestep too small'
on commit 2f1c89b, ran through and reads 81.06 dB. The output common mode
at start-up sits between -12.1 mV (sf, -40 C, 1.32 V) and +7.8 mV (ff,
125 C, 1.08 V) of VCMO at the crossings (startup bench), inside its 20 mV
window.

Before the changes
~~~~~~~~~~~~~~~~~~

On the first landing's circuit (commit 4d1d117, schematic core), from ``make
crossings JOBS=3 CROSSING_BENCHES="..."`` in a copy of that commit. With ss
transistors and bcs passives at -40 C the whole stage fails, because VBST
followed the rppd corner. Gain 4 misses at ff and 125 C, and a clkgen device
sees 1.617 V with ff transistors and wcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_125C_1v08
     - ff_125C_1v32
     - sf_m40C_1v08
     - fs_m40C_1v08
     - ss_m40C_1v32
     - sf_m40C_1v32
     - ss_m40C_1v08_bcs
     - ss_125C_1v08_bcs
     - ff_m40C_1v32_wcs
   * - settle_g4
     - at most 0.1
     - 0.01238
     - 0.01446
     - 0.0009414
     - 0.0008752
     - 0.0004345
     - 2.422e-05
     - 28.16 (missed)
     - 0.00791
     - 0.0004544
   * - gain_error_g1
     - -0.5 to 0.5
     - -0.263
     - -0.2187
     - -0.07861
     - -0.08002
     - -0.0602
     - -0.06527
     - -10.19 (missed)
     - -0.1834
     - -0.06828
   * - gain_error_g4
     - -0.5 to 0.5
     - -0.6639 (missed)
     - -0.5452 (missed)
     - -0.1988
     - -0.2007
     - -0.152
     - -0.1666
     - -5.986 (missed)
     - -0.4599
     - -0.1735
   * - sfdr_g1
     - at least 62
     - 77.93
     - 85.69
     - 78.81
     - 84.22
     - 80.63
     - 77.27
     - 34.5 (missed)
     - 73.87
     - 92.26
   * - pm_g1
     - at least 55
     - 70.52
     - 70.52
     - 72.97
     - 72.99
     - 76.1
     - 73.91
     - 72.09
     - 71.53
     - 74.33
   * - noise_g4
     - at most 250
     - 213.6
     - 214.3
     - 174.2
     - 168.1
     - 166.1
     - 175.3
     - 670.3 (missed)
     - 234.9
     - 157.4
   * - function
     - at most 2
     - 0.265
     - 0.2099
     - 0.1613
     - 0.1959
     - 0.1666
     - 0.08905
     - 14.4 (missed)
     - 0.2342
     - 0.09512
   * - pm_cm
     - at least 45
     - 51.12
     - 50.76
     - 58.21
     - 57.2
     - 60.77
     - 57.91
     - 53.47
     - 51.58
     - 59.97
   * - startup
     - at most 5
     - 1
     - not run
     - 1.1
     - 1
     - 0.9
     - 1.1
     - not run
     - 1.3
     - 1.2
   * - sfdr_g1_stretch
     - at least 68
     - 77.93
     - 85.69
     - 78.81
     - 84.22
     - 80.63
     - 77.27
     - 34.5 (missed)
     - 73.87
     - 92.26
   * - refreshed_start
     - -0.2 to 0.2
     - 0.0217
     - 0.0258
     - -0.0152
     - -0.0031
     - -0.0031
     - -0.0018
     - -129.9 (missed)
     - -0.1304
     - 0.0008
   * - device_stress
     - at most 1.6
     - 1.306
     - 1.542
     - 1.403
     - 1.41
     - not run
     - 1.558
     - 1.303
     - 1.287
     - 1.617 (missed)
   * - openloop_ends
     - at least 68
     - 57.73 (missed)
     - 63.33 (missed)
     - 70.83
     - 70.52
     - 74.7
     - 74.51
     - 70.34
     - 60.57 (missed)
     - 73.85
   * - switch_input
     - at most 300
     - 91.83
     - 91.63
     - 138.4
     - 147.6
     - 127.6
     - 127.2
     - 845 (missed)
     - 224.9
     - 58.45
   * - switch_input_spread
     - at most 150
     - 25.84
     - 34.07
     - 88.98
     - 100.7
     - 85.19
     - 77.01
     - 770.5 (missed)
     - 145.1
     - 19.91
   * - switch_short
     - at most 500
     - 215.4
     - 239.9
     - 306.8
     - 267.8
     - 278.3
     - 340.3
     - 2203 (missed)
     - 533.7 (missed)
     - 131.2
   * - switch_top
     - at most 500
     - 247.3
     - 176
     - 319
     - 256
     - 178.9
     - 169.1
     - 356.5
     - 341.6
     - 143.9
   * - switch_range
     - at most 200
     - 116.1
     - 83.86
     - 142.4
     - 116.3
     - 81.95
     - 77.88
     - 157.8
     - 156.1
     - 67.43
   * - switch_output_short
     - at most 2000
     - 394
     - 414.4
     - 557.3
     - 477.5
     - 512
     - 607.9
     - 2994 (missed)
     - 939.9
     - 246.6
   * - switch_x_short
     - at most 200000
     - 1736
     - 1742
     - 2913
     - 3074
     - 2542
     - 2658
     - 2.359e+04
     - 4785
     - 1087
   * - switch_level_shift
     - at most 5
     - 1.794
     - 1.795
     - 3.177
     - 3.298
     - 2.963
     - 2.885
     - 28.75 (missed)
     - 5.21 (missed)
     - 1.165
   * - switch_cmfb
     - at most 5
     - 0.7176
     - 0.7181
     - 1.271
     - 1.319
     - 1.185
     - 1.154
     - 11.5 (missed)
     - 2.084
     - 0.4661
   * - clock_nonoverlap_min
     - at least 0.5
     - 0.9295
     - 0.8126
     - 1.181
     - 1.302
     - 1.2
     - 0.9273
     - 1.308
     - 1.208
     - 1.028
   * - clock_nonoverlap_max
     - at most 2
     - 0.9621
     - 0.8377
     - 1.27
     - 1.347
     - 1.232
     - 1.016
     - 1.358
     - 1.257
     - 1.065
   * - clock_p1a_lead
     - at least 0.3
     - 0.8098
     - 0.7269
     - 1.056
     - 1.18
     - 1.114
     - 0.8487
     - 1.14
     - 1.027
     - 0.9643
   * - clock_p2_width
     - at least 46
     - 48.33
     - 48.52
     - 47.86
     - 47.5
     - 47.71
     - 48.31
     - 47.58
     - 47.8
     - 48.05
   * - clock_edges
     - at most 0.3
     - 0.08837
     - 0.0807
     - 0.0953
     - 0.09295
     - 0.07521
     - 0.06888
     - 0.106
     - 0.1174
     - 0.05722
   * - boost_level
     - 1.2 to 1.55
     - 1.261
     - 1.299
     - 1.34
     - 1.34
     - 1.511
     - 1.395
     - 1.185 (missed)
     - 1.233
     - 1.557 (missed)
   * - noise_level_shift
     - at most 100
     - 18
     - 19.87
     - 25.48
     - 22.05
     - 24.44
     - 28.98
     - 101.9 (missed)
     - 39.14
     - 12.3

After the changes
~~~~~~~~~~~~~~~~~

On the circuit with the replica boost, the level-shifted output stage and the
drawn core (commit e1941bb, Magic's extraction with every finger a device),
from ``make crossings JOBS=8`` and a second ``signoff sim
crossings/crossings.toml switches clkgen`` for the two benches that the first
run did not reach. Every switch row, the gain error, SFDR, both margins,
noise and device_stress hold at every crossing. Two cases missed:

- settle_g4 and refreshed_start, with the held-output drift of the extracted
  core (see the design failures). The output gate shorts fixed it, and the
  settle, function, stress and sfdr benches were run again at the crossings
  afterwards (next table).
- boost_level reads 1.159 V at ff, 125 C, 1.08 V, under the project's own
  floor of 1.2 V. The replica tracks the NMOS threshold, which is lowest
  there, and every switch row holds at that crossing, the closest being the
  range switch at 116 ohm against 200 ohm. The floor stays as it is and the case is listed in
  ``signoff/pending``.

The sfdr run at sf, -40 C, 1.32 V left no post-script figure in this run,
so that cell reads "not run".

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_125C_1v08
     - ff_125C_1v32
     - sf_m40C_1v08
     - fs_m40C_1v08
     - ss_m40C_1v32
     - sf_m40C_1v32
     - ss_m40C_1v08_bcs
     - ss_125C_1v08_bcs
     - ff_m40C_1v32_wcs
   * - settle_g4
     - at most 0.1
     - 0.1464 (missed)
     - 0.113 (missed)
     - 0.4746 (missed)
     - 0.4895 (missed)
     - 0.262 (missed)
     - 0.1828 (missed)
     - 0.7299 (missed)
     - 0.3591 (missed)
     - 0.1481 (missed)
   * - gain_error_g1
     - -0.5 to 0.5
     - -0.1407
     - -0.1057
     - -0.02468
     - -0.02696
     - -0.03819
     - -0.05222
     - 0.003757
     - -0.1064
     - -0.05544
   * - gain_error_g4
     - -0.5 to 0.5
     - -0.3853
     - -0.2804
     - -0.1963
     - -0.1921
     - -0.1538
     - -0.1699
     - -0.1929
     - -0.3665
     - -0.1633
   * - sfdr_g1
     - at least 62
     - 80.9
     - 83.2
     - 70.82
     - 70.43
     - 76.56
     - not run
     - 67
     - 73.12
     - 81.04
   * - pm_g1
     - at least 55
     - 56.62
     - 56
     - 60.02
     - 60.8
     - 62.07
     - 60.02
     - 58.16
     - 56.73
     - 62.8
   * - noise_g4
     - at most 250
     - 195
     - 193.7
     - 150.5
     - 154.3
     - 148.8
     - 148.6
     - 156
     - 195.5
     - 146.9
   * - function
     - at most 2
     - 0.1803
     - 0.1053
     - 0.3003
     - 0.3565
     - 0.2218
     - 0.1214
     - 0.4414
     - 0.3073
     - 0.08308
   * - pm_cm
     - at least 45
     - 55.89
     - 55.83
     - 60.95
     - 60.02
     - 63.51
     - 61.04
     - 57.82
     - 56.97
     - 62.04
   * - sfdr_g1_stretch
     - at least 68
     - 80.9
     - 83.2
     - 70.82
     - 70.43
     - 76.56
     - not run
     - 67 (missed)
     - 73.12
     - 81.04
   * - refreshed_start
     - -0.2 to 0.2
     - -0.6359 (missed)
     - -0.4738 (missed)
     - -2.275 (missed)
     - -2.388 (missed)
     - -1.228 (missed)
     - -0.7963 (missed)
     - -3.536 (missed)
     - -1.725 (missed)
     - -0.6599 (missed)
   * - device_stress
     - at most 1.6
     - 1.239
     - 1.548
     - 1.373
     - 1.323
     - 1.557
     - 1.556
     - 1.41
     - 1.324
     - 1.559
   * - openloop_ends
     - at least 70
     - 71.92
     - 76.58
     - 78.71
     - 78.68
     - 81.96
     - 81.99
     - 78.55
     - 72.11
     - 81.72
   * - switch_input
     - at most 300
     - 67.12
     - 51.12
     - 86.57
     - 122.1
     - 80.1
     - 56.33
     - 137
     - 104.2
     - 52.51
   * - switch_input_spread
     - at most 150
     - 29.04
     - 22.33
     - 55.8
     - 90.17
     - 53.81
     - 29.73
     - 106.9
     - 60.73
     - 26.76
   * - switch_short
     - at most 500
     - 229.7
     - 187.1
     - 238.6
     - 277.3
     - 219.3
     - 185.3
     - 263.5
     - 282.8
     - 181.3
   * - switch_top
     - at most 500
     - 247.3
     - 176
     - 319
     - 256
     - 178.9
     - 169.1
     - 356.5
     - 341.6
     - 143.9
   * - switch_range
     - at most 200
     - 116.1
     - 83.86
     - 142.4
     - 116.3
     - 81.95
     - 77.88
     - 157.8
     - 156.1
     - 67.43
   * - switch_output_short
     - at most 2000
     - 400.1
     - 321.6
     - 416.3
     - 463.1
     - 388
     - 327.5
     - 437.3
     - 496.1
     - 316.7
   * - switch_x_short
     - at most 200000
     - 1968
     - 1435
     - 2676
     - 3795
     - 2058
     - 1589
     - 4427
     - 3309
     - 1484
   * - switch_level_shift
     - at most 5
     - 1.667
     - 1.321
     - 2.252
     - 3.141
     - 2.222
     - 1.533
     - 3.682
     - 2.801
     - 1.373
   * - switch_cmfb
     - at most 5
     - 0.9657
     - 0.7171
     - 1.445
     - 2.043
     - 1.365
     - 0.8955
     - 2.547
     - 1.713
     - 0.7847
   * - clock_nonoverlap_min
     - at least 0.5
     - 0.9344
     - 0.8161
     - 1.186
     - 1.31
     - 1.204
     - 0.9308
     - 1.316
     - 1.215
     - 1.032
   * - clock_nonoverlap_max
     - at most 2
     - 0.967
     - 0.841
     - 1.27
     - 1.354
     - 1.237
     - 1.016
     - 1.366
     - 1.265
     - 1.066
   * - clock_p1a_lead
     - at least 0.3
     - 0.8099
     - 0.7269
     - 1.056
     - 1.18
     - 1.114
     - 0.8487
     - 1.139
     - 1.027
     - 0.9644
   * - clock_p2_width
     - at least 46
     - 48.32
     - 48.52
     - 47.85
     - 47.5
     - 47.71
     - 48.3
     - 47.57
     - 47.79
     - 48.05
   * - clock_edges
     - at most 0.3
     - 0.09814
     - 0.08626
     - 0.09529
     - 0.09551
     - 0.08372
     - 0.07192
     - 0.1059
     - 0.1177
     - 0.07266
   * - boost_level
     - 1.2 to 1.5
     - 1.159 (missed)
     - 1.302
     - 1.315
     - 1.259
     - 1.481
     - 1.459
     - 1.342
     - 1.272
     - 1.375
   * - noise_level_shift
     - at most 100
     - 23.24
     - 19.5
     - 26.05
     - 29.93
     - 25.08
     - 21.42
     - 28.18
     - 27.52
     - 21.48

After the output gate shorts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the present circuit (commit e33d648, fingers merged), from ``signoff sim
crossings/crossings.toml settle function stress sfdr --corner ... -j 3``,
which shared the cores with a CI run and was stopped before its last runs,
so the cells marked "not run" were not simulated (the stress bench and one
sfdr run). settle_g4 (0.017 to 0.037%), function and refreshed_start are met
at every crossing, and sfdr_g1 at the eight where it ran (78.6 to 92.8 dB).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_125C_1v08
     - ff_125C_1v32
     - sf_m40C_1v08
     - fs_m40C_1v08
     - ss_m40C_1v32
     - sf_m40C_1v32
     - ss_m40C_1v08_bcs
     - ss_125C_1v08_bcs
     - ff_m40C_1v32_wcs
   * - settle_g4
     - at most 0.1
     - 0.01924
     - 0.01774
     - 0.03096
     - 0.0213
     - 0.02227
     - 0.02576
     - 0.03683
     - 0.01904
     - 0.01666
   * - sfdr_g1
     - at least 62
     - 85.31
     - 92.81
     - 80.29
     - 78.57
     - 80.75
     - 84.45
     - 80.99
     - not run
     - 84.88
   * - function
     - at most 2
     - 0.1249
     - 0.07881
     - 0.1491
     - 0.202
     - 0.1419
     - 0.06646
     - 0.2127
     - 0.1782
     - 0.04791
   * - sfdr_g1_stretch
     - at least 68
     - 85.31
     - 92.81
     - 80.29
     - 78.57
     - 80.75
     - 84.45
     - 80.99
     - not run
     - 84.88
   * - refreshed_start
     - -0.2 to 0.2
     - -0.0054
     - -0.0041
     - -0.0092
     - -0.0085
     - -0.0079
     - -0.0051
     - -0.0137
     - -0.0077
     - -0.0043
   * - device_stress
     - at most 1.6
     - 1.233
     - 1.53
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run


Mismatch at ss_m40C_1v08
------------------------

On the first landing's circuit, the gain bench was run once with 16
mismatch samples at ss_m40C_1v08, outside CI (``signoff sim
signoff/pgsh.toml gain --corner ss_m40C_1v08 --samples 16``), for the
X-short case of the review. The gain error stays within -0.16 to
-0.02% at gain 1 and -0.38 to -0.10% at gain 4. The output offset is 9.2 mV
one sigma at gain 1 and 17.5 mV at gain 4, the worst sample 37 mV, so the
reset leaves nothing near clipping. Note that the .ic levels are the nominal
reference levels, so a mismatch sample does not start fully refreshed: its
first and tenth samples of the same level differ by up to 3.6 mV.

Tolerance check on the final circuit
------------------------------------

settle, gain and sfdr were run once at reltol=1e-4 at their worst corners, in
ngspice outside signoff on the decks that the ``.ci/run`` of commit ee52522
wrote (same circuit as today's except the 1 ns RST_N ramp, which precedes
every figure, and the settle deck before it was shortened), with only the
deck's own option line changed. The CI decks run at reltol=2e-3.

.. list-table:: Figures at reltol=1e-4 and 2e-3, same deck and corner
   :header-rows: 1

   * - Deck and corner
     - Figure
     - reltol=1e-4
     - reltol=2e-3
   * - settle, ss_125C_1v08
     - error_pct / error_g2_pct
     - 0.0244% / 0.00197%
     - 0.0229% / 0.00196%
   * - gain, ss_125C_1v08
     - error_g1 / g2 / g4
     - -0.0537% / -0.0645% / -0.0889%
     - -0.0547% / -0.0658% / -0.0891%
   * - sfdr, ss_m40C_1v08
     - sfdr_db
     - 79.32 dB
     - 80.65 dB

The SFDR reads 1.3 dB better at the CI tolerance, so the CI figure of the
sfdr rows carries that much optimism. Both stay far above the 62 dB row and
the 68 dB stretch row. The gain and settling figures move by at most
0.0015%. The gain deck at the ff, 125 C, 1.08 V crossing, where gain 4 is
worst, was not run at reltol=1e-4.

Open items
----------

Rows that are not met, and parts not yet built, are listed with their figures
in ``signoff/pending``, which CI prints.

CI time
-------

The first landing's ``.ci/run`` took 879 s on a clean clone with 8 cores,
with the core as a schematic. With the extracted core, ctrl as kit cells and
the model bench, the ``.ci/run`` of commit 7f5f2e0 took 4404 s and that of
commit 2adcffe 4538 s on 8 cores. Commit 10a5131 added ``chgtol=1e-16`` at
reltol=1e-4, which doubles the cost of a stage run (325 s against 175 s for
the gain deck at tt), and its CI run did not finish within its 7200 s.

Most of the time goes into the PSP model evaluation of every transistor at
every Newton iteration (about 90% of the analysis time of a gain run), and
ctrl's 224 transistors, most of them in its five flops, are about as many as
the analog blocks hold. Runs with one thread (the ``[spice]`` init line) are
quicker overall when CI runs as many decks as it has cores. KLU saved under
10%.

Commit de99e41 cut the processor time in three ways, each checked against
the earlier settings on the same deck in ngspice, outside signoff:

- The stage decks run at reltol=1e-3 with ``chgtol=1e-16``, and a 2 ns step
  limit where the figure is read off held samples. The block benches stay at
  reltol=1e-4, and so does clkgen, whose edge times moved by up to 0.1 ns at
  reltol=1e-3. The gain deck at tt takes 126 s.
- settle and settle20 keep the 0.5 ns limit. With 2 ns the settling error of
  settle20 at ss_125C_1v08 read 0.77% against 0.51% at reltol=1e-5.
- The gain deck ends after its ninth sample (the tenth and eleventh fed only
  a second refreshed-state check, which function still makes), the start-up
  records end at 2.5 us and 1.5 us, the clock-gap records 1 us after the
  restart, and clkgen runs with a 250 ps step limit in place of 20 ps.

.. list-table:: Figures before and after, same deck and corner (ngspice runs outside signoff)
   :header-rows: 1

   * - Deck and corner
     - Figure
     - Earlier settings
     - New settings
   * - gain, tt_27C_1v20
     - gain error g1 / g4
     - -0.0724% / -0.1846% (reltol=1e-4, chgtol, 0.5 ns)
     - -0.0723% / -0.1847%
   * - settle20, ss_125C_1v08
     - settling error
     - 0.509% (reltol=1e-5, 0.5 ns)
     - 0.498% (reltol=1e-3, 0.5 ns, without chgtol)
   * - sfdr, ss_m40C_1v08
     - SFDR
     - 79.29 dB (reltol=1e-4, 0.5 ns)
     - 78.08 dB (reltol=1e-3, 2 ns, without chgtol); 79.18 dB in the CI run
   * - startup, ff_m40C_1v32
     - start-up time
     - 1.100 us (5 us record)
     - 1.100 us (2.5 us record)
   * - clkgen, tt_27C_1v20
     - shortest non-overlap
     - 1.070 ns (20 ps limit)
     - 1.066 ns (250 ps limit, without chgtol)

Trapezoidal integration was about twice as fast again, but it read the SFDR
at ss_m40C_1v08 as 73.0 dB, so gear stays. The ``.ci/run`` of commit de99e41
took 3417 s on 8 cores and 22,743 s of processor time, with ``signoff run
signoff/pgsh.toml`` at 2841 s for its rows and 312 s for its planted faults,
well over the 30 minutes that CI aims at.

Commit 4f1e9c2 cut it again in three ways, each checked on the same deck and
corner, with the figures in the table below (ngspice on the deck that signoff
wrote, outside signoff, unless a signoff run is named):

- The stage decks run at reltol=2e-3 (chgtol=1e-16 kept). reltol=3e-3 read
  the SFDR at ss_m40C_1v08 as 81.4 dB, 2.2 dB better than at 1e-3, so it was
  not taken.
- The gain deck holds seven samples in place of nine: 0, +0.6 V, -0.6 V and
  +0.3 V at gain 1, then +0.15 V, -0.15 V and 0 at gain 4. Full scale of both
  signs stays in each range, and the line through three or four levels reads
  the gain error slightly larger than through five (signoff sim of gain at
  tt_27C_1v20, reltol=1e-3: -0.0726% and -0.1853% against -0.0723% and
  -0.1846%, and -0.3007% against -0.2984% at 125 C, 1.08 V).
- The stress deck runs with the 2 ns step limit of the other stage decks in
  place of 0.2 ns, since its peaks come at clock edges, where the step is
  near 10 ps anyway.

.. list-table:: Figures at reltol=1e-3 and 2e-3, same deck and corner
   :header-rows: 1

   * - Deck and corner
     - Figure
     - reltol=1e-3 (run time)
     - reltol=2e-3 (run time)
   * - gain, tt_27C_1v20 (nine samples)
     - gain error g1 / g4
     - -0.0723% / -0.1846% (58 s)
     - -0.0721% / -0.1849% (45 s)
   * - sfdr, ss_m40C_1v08
     - SFDR
     - 79.18 dB (signoff sim, 540 s)
     - 79.17 dB (387 s)
   * - settle20, ss_125C_1v08
     - settling error
     - 0.509% (signoff sim, 170 s)
     - 0.506% (116 s)
   * - settle, ff_m40C_1v32
     - settling error
     - 0.00735% (signoff sim, 202 s)
     - 0.00798% (148 s)
   * - stress, ff_m40C_1v32 (step limit)
     - largest device voltage
     - 1.5661 V at 0.2 ns (signoff sim, 211 s)
     - 1.5660 V at 2 ns, reltol=1e-3 (161 s)

The run times were taken with other runs on the machine, so they compare
within a row only. The ``.ci/run`` of commit 4f1e9c2 took 1438 s on 8 cores
and 8,901 s of processor time, but the stress deck at tt_27C_1v20 stopped
with 'timestep too small' (see the design failure above), so signoff failed
it. Commit 552c4c3 ramps the bench clock in 0.4 ns, and its ``.ci/run`` on a
clean clone took 1466 s on 8 cores (9,226 s of processor time), every run of
every bench finished, and both configurations ended with SIGNOFF PASS:
``signoff run signoff/pgsh.toml`` took 1118 s for its rows and 189 s for its
planted faults. By the sum of run times per bench (run folders of that run),
gain took 1814 s, sfdr 1355 s, settle 734 s, startup20 674 s, gaplow 550 s,
stress 531 s, settle20 514 s, gaphigh 513 s, startup 457 s, clkgen 376 s and
function 299 s. KLU in place of the default solver ran the gain deck at tt
6% quicker (67.5 s against 71.8 s) and was not taken.

Gain 2, CKI and the symmetric core raised the processor time well past the
aim. The ``.ci/run`` of commit 80cabbd on a clean clone took 2763 s on 8
cores and 17,937 s of processor time (``time``), with three long ngspice runs
of the tolerance check on the machine for most of it, and that of commit
3be3cec 3145 s and 16,129 s, while three or four crossing runs shared the
machine. ctrl had grown from 5 flops and 224 transistors to 12 flops and 562,
and the gain deck to 12 samples, run 38 times.

The next cuts went into ctrl and the records:

- ctrl lost its release synchroniser and its hold-repair delay cells (10
  flops and 462 transistors, see Gain control and gain 2), so a stage deck
  holds 673 transistors in place of 773.
- The gain deck holds eight samples (four at gain 1 while ctrl leaves reset,
  then full scale of both signs at gains 2 and 4), the settle, stress and
  model decks two samples fewer, the start-up records end at 2 us and 1.1 us,
  and the clock-gap decks start their gap after 0.5 us of sampling in place
  of 1 us.

The processor time of a CI run also depends on how fast this machine runs
at the time. One reference deck (the gain deck at tt with ctrl replaced by
resistors, ngspice outside signoff) took 23.2 s before the ``.ci/run`` of
commit 6e7d559, 31.4 s between it and the next, and 27.4 s and 28.1 s
before and after the last one, and the clkgen bench, whose circuit did not
change, took 266 s in the first of those runs and 385 s in the last. The
``.ci/run`` of commit 6e7d559 (ten-sample gain deck, longer records, failed
on device_stress) took 1726 s on 8 cores and 11,865 s of processor time,
with one model bench run (155 s) beside it.

The ``.ci/run`` of commit f2d4d78 ended with SIGNOFF PASS on both
configurations in 2241 s on 8 cores and 15,796 s of processor time, with no
other run on the machine. The ``.ci/run`` of commit 7602dbb, the last one,
ran the same circuit and decks and ended with SIGNOFF PASS in 3860 s and
27,194 s, with the layout runs of other blocks on the machine for its last
20 minutes. Every bench took about 1.7 times as long as in the run before,
the clkgen bench 662 s against 385 s, so the machine itself ran slower.
Scaled by the clkgen bench to the speed of the run of commit 6e7d559, both
runs come to about 10,900 s of processor time, but as measured they are over
the aim of 30 minutes and 12,000 s, and the CI time stays on the pending
list. Their runs, summed by bench from their run folders
(doc/run_times.py):

.. list-table:: Run time by bench (s)
   :header-rows: 1

   * - Bench
     - Runs
     - Commit f2d4d78
     - Commit 7602dbb
     - Commit 4fe38ed
     - Commit 18aab16
   * - gain
     - 38
     - 3445
     - 6445
     - 6324
     - 5828
   * - sfdr
     - 4
     - 2877
     - 4413
     - 4469
     - 4170
   * - settle
     - 4
     - 1018
     - 1897
     - 1675
     - 1840
   * - stress
     - 4
     - 968
     - 1713
     - 1554
     - 1317
   * - startup20
     - 4
     - 801
     - 1621
     - 1359
     - 1126
   * - gaplow
     - 4
     - 680
     - 1600
     - 1319
     - 1053
   * - gaphigh
     - 4
     - 715
     - 1535
     - 1195
     - 1056
   * - settle20
     - 4
     - 998
     - 1530
     - 1492
     - 1464
   * - model
     - 4
     - 973
     - 1487
     - 1598
     - 1409
   * - function
     - 4
     - 824
     - 1420
     - 1414
     - 1408
   * - startup
     - 4
     - 847
     - 1402
     - 1371
     - 1249
   * - clkgen
     - 4
     - 385
     - 662
     - 826
     - 563
   * - modelgain
     - 4
     - 187
     - 465
     - 423
     - 338
   * - stability
     - 10
     - 251
     - 416
     - 404
     - 384
   * - power
     - 1
     - 159
     - 207
     - 244
     - 206
   * - switches
     - 20
     - 26
     - 46
     - 70
     - 40
   * - noise
     - 4
     - 21
     - 41
     - 66
     - 45
   * - openloop
     - 4
     - 24
     - 34
     - 49
     - 34
   * - logic
     - 1
     - 1
     - 2
     - 2
     - 2
   * - rules
     - 1
     - 1
     - 1
     - 3
     - 4
   * - symmetry
     - 1
     - 0
     - 0
     - 1
     - 0
   * - flow
     - 1
     - 0
     - 0
     - 0
     - 0
   * - all
     - 129
     - 15201
     - 26937
     - 25997
     - 23684

The ``.ci/run`` of commit 4fe38ed added the drawn sampler and bias to every
stage bench, the macro's two gain runs and the configurations of the drawn
blocks (phases, levels, ratio, coupling, 142 s in all). It took 3918 s on 8
cores and 26,928 s of processor time with no other run on the machine, and
ended with SIGNOFF FAIL on signoff/pgsh.toml (one mismatch run lost its
operating point). Its gain row counts the macro's two runs.

The ``.ci/run`` of commit 18aab16 added clkgen's extraction to every stage
bench and skips ngspice's direct Newton step in the stage fixture. It took
3715 s on 8 cores and 24,636 s of processor time (``/usr/bin/time``; test
runs of about 2 minutes and Magic runs of a few seconds shared the machine
with it), and ended with SIGNOFF PASS on every configuration. Its gain row
counts the macro's two runs, its stability row the core's, and its rules row
the four drawn blocks'; the blocks' own benches (phases, levels, ratio and
coupling) took 147 s.

The ``.ci/run`` of commit 8dd4185 (the same circuit, documents changed) on a
clean clone took 2711 s on 8 cores and 17,389 s of processor time
(``/usr/bin/time``, no other run on the machine) and ended with SIGNOFF PASS
on every configuration. Its run folders were not kept, so it has no column
in the table above. Its benches, circuits and configurations are those of
commit 18aab16 (only the layout scripts' helpers moved, with the same GDS),
so the 29% less processor time comes from the machine (its speed, and the
other runs that shared it before), not from a cut.

What the stage costs sets the processor time. A stage deck holds about 670
transistors (462 of them in ctrl) and about 80 rppd segments, every one
evaluated at every Newton iteration, and the gain deck at tt_27C_1v20 spends
87 of its 100 s of analysis in loading the devices (``rusage`` in ngspice
outside signoff, 15,919 iterations over 4,616 time points). CI simulates the
stage for about 150 us in all (the gain deck's 0.81 us 38 times, and about
30 us at each corner for the other decks, 10 us of it with CLK
stopped), at 100 to 160 s a microsecond depending on how many runs share
the machine, which comes to 15,000 to
24,000 s. The tolerances, records and ctrl were cut three times (commits
de99e41 and 4f1e9c2, then ctrl and the records, above), and the default
charge tolerance below was a fourth try. Under 12,000 s needs about
a third less simulated time or a third fewer devices at the speed of the
last run, and about half at that of the run of commit 18aab16, which would
drop rows or samples, so the CI time stays on the pending list with its
figure. On 2
cores the last run would take about 8,700 s, past the 7,200 s at which CI
stops.

The default charge tolerance was tried again as a cut, since the stops it
brought were traced to slow CLK edges that the benches no longer make. On
the gain deck at tt_27C_1v20 (ngspice outside signoff, one run each) it
took 66 s against 117 s with ``chgtol=1e-16``, and ``chgtol=1e-15`` 81 s,
with the gain errors within 0.003% of each other. The settle and settle20
decks at ss_m40C_1v08 and ss_125C_1v08 took half the processor time and
read within 0.001% (settle) and 0.003% (settle20) of the tight tolerance.
But ``signoff sim`` of the gain bench at the four corners with 16 mismatch
samples each and the ``at`` points stopped 9 of the 71 runs that had ended
when it was cut off, with 'timestep too small' at nodes inp, ibias and
xdut.p2h, so the tight tolerance stays. 1e-15 was not tried over as many
runs.

The ctrl netlist is still about 70% of a stage deck's transistors. An
agreement taken between the two synchroniser stages would save two more
flops and one edge of latency, and is the next cut.
