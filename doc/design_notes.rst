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

Drawn core
----------

``layout/core.tcl`` draws the op-amp and the CMFB with Magic from the kit's
device generators, and ``make layout`` writes ``build/layout/core.gds``, with
the rppd EXTBlock added by ``layout/extblock.py``. Every device size sits in
one table at the top of the script, so a resize is a one-line edit (the
finger count of a row must still split evenly into its units). The core is
125.4 um by 234.1 um (29,355 um2, ``core.area_um2`` of ``signoff run
signoff/core.toml``).

The rows run from the bottom up, mirrored about the axis of the input pair:
the output NMOS at the outer edges with the Miller resistors and the fold
sinks (ABBA, a dummy at each end), the NMOS cascodes with the CMFB error
transistor in the middle, the input pair in two rows (ABBA over BAAB) in an
N-well of its own tied to the tail, the tail split to both ends with the
loads and the CMFB diode, the output PMOS at the outer edges with the PMOS
cascodes, and the switch rows. The 24 cap_cmim units sit above in a 6 by 4
grid, mirrored about the same axis. Every row has its own tap strip, and
``measure.kit_rules`` reads 7.0 um as the worst distance from N+ to a tie.

Magic's extraction (capacitance only, ``signoff extract signoff/core.toml
core``) gives 1.43 pF of wiring in all: 152 and 144 fF on XP and XN, about
80 fF on each output and each output gate, and 58 to 65 fF on the fold
nodes. The differential margin at gain 1 drops by 2.3 to 2.7 deg against the
schematic, mostly through the fold-node wiring, so the nulling resistor went
from 2 to 4 squares, which gave back about 3 deg on the schematic. X is 8 fF
heavier on the p side, because the X short is one device on the axis.

Magic writes every finger as a device of its own (241 MOS fingers, which
merge into 74 devices), and with them the stage benches ran 2.4 times as long as
on the schematic. ``make layout`` therefore takes signoff's extraction
(``signoff extract layout/extract.toml core``) and ``layout/merge_fingers.py``
joins the fingers on the same nets, model and length into one device with the
summed width, ng and junction areas, keeping every capacitor. Both
configurations simulate that netlist (``extracted`` in ``signoff/pgsh.toml``
and ``signoff/core.toml``). The function bench at tt_27C_1v20 read 0.163%
against 0.180% with the fingers apart, and pm_g1 59.39 against 59.44 deg
(``signoff sim signoff/pgsh.toml function stability --corner tt_27C_1v20``).

Note that signoff maps schematic names of the core's inner nets (xamp/gpp)
to the extracted ones (xamp_gpp) in a deck's own lines, but not in an
included file. ``benches/stage.inc`` therefore names them as the extracted
netlist does, so the stage decks run only on the drawn core.

Control logic
-------------

ctrl (rtl/ctrl.sv) has five flops: two that release the reset on a rising
edge, two that synchronise RANGE, and one on the falling edge for RANGE_Q.
The second synchroniser flop drives the range switches directly, so they move
only just after a rising edge of CLK, while p1 resets Cf and the next stage
has already taken the held sample. A RANGE change reaches the switches at the
second rising edge after it. The stock ORFS flow (flow/run.sh) routes it with
no violation in 21 cells, on a 100.8 um by 105.84 um die that the
platform's power ring needs. At a 50 ns clock (the 20 MS/s stretch rate) with
a 5% derate the worst setup slack is 4.62 ns and the worst hold slack 0.147
ns (the fast corner), from ``make flow``.

The routed netlist (flow/spice.py writes it as kit cells) replaces the
sampler's own inverter in every stage deck. Its 224 transistors need a
defined state at the operating point, so every stage deck holds RST_N low
for the operating point and releases it at 3 ns. In reset ctrl selects gain
1, the wider input range, and the switches follow RANGE from the fourth
rising edge on. This moved the gain-4 parts of the decks:

- settle runs four holds longer and its post script drops the four gain-1
  holds (``--skip 4``).
- stress starts its cases 400 ns later and runs to 2.3 us.
- gain and function change RANGE two rising edges ahead of the sample that
  must change range. function now changes RANGE at four points of the period
  (mid p1, mid p2, 1 ns before the falling edge and 2 ns before the rising
  edge), each direction twice, and takes the ideal gain of every held sample
  from RANGE_Q, which measure.function reads at the held sample. In
  ``signoff sim signoff/pgsh.toml function --corner tt_27C_1v20`` the worst
  sample is 0.142% of full scale off and the refreshed-state check reads
  -0.008 mV.

The logic bench (rtl/ctrl_tb.sv) runs ctrl around the model with RANGE
changing at six points of the period and during reset, and the reset test
(rtl/ctrl_reset_tb.sv) counts unknown outputs in Icarus. The planted fault
tests/faults/ctrl_range_phase.patch clocks the synchroniser on the falling
edge, which gives 36 failures.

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
- The op-amp's DC sweep in the p2 state gives f(v) as a cubic over +-0.65 V,
  and a 0.4 V input step gives the slew rate.
- An AC run of the p2 network gives beta from the virtual grounds against the
  outputs, G from a source on the Cs bottom plates, and the time constant of
  each range from the loop's crossover.

The same bench then runs the stage and the model on eleven steps (full scale
of both signs in both ranges, a range change each way) and prints the worst
difference of the held outputs. ``signoff sim signoff/pgsh.toml model`` gave
0.72 mV at tt_27C_1v20, 0.80 mV at ff_m40C_1v32 and 0.43 mV at
ss_125C_1v08, against the 2 mV limit.

Note that the model accounts for less gain error than the stage has. At
tt_27C_1v20 its gain error at gain 4 is -0.077% (finite gain and the
virtual-ground capacitance), while the gain bench reads about -0.2% to -0.28%
at the corners. The rest comes from an effect that the model does not carry,
and it is what the agreement figure shows: the worst difference is always a
gain-4 sample at full scale. The planted fault tests/faults/cf_unit_size.patch
draws one gain-1 Cf unit 14.85 um wide, and the model's gain error at gain 1
goes to -1.91% at tt_27C_1v20, which the own row model_gain_error_g1 catches.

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
