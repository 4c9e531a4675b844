Design review
=============

The plan was reviewed before any design work by reading and arithmetic. Each
finding below has a failing case, a fix in the plan or the design, and the run
that covers it. Cases from a second reading of the plan follow under their own
heading. Run names are signoff bench names in ``signoff/pgsh.toml`` unless a
make target is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - At ss, -40 C and 1.08 V the two thresholds leave a TG dead zone around
       mid-supply, which holds the whole gain-4 input, the X and output shorts
       and the refresh switches.
     - The switch table gives each switch the voltage it passes and its bound.
       The sweep showed that width and well-tied bodies are not enough (an
       unboosted 4/12 um TG reads 10.5 kohm at 0.5 V), so clkgen drives every
       NMOS that passes a mid-supply voltage from boosted phases (P1H, P2H).
     - ``switches`` rows at every corner, ``make crossings`` at sf and fs,
       ``startup`` and ``startup20`` at ss_m40C_1v08.
   * - DR2
     - serious
     - A boost that follows VDDA reaches 1.77 V at 1.32 V, past the 1.6 V limit
       between any two terminals.
     - VBST is regulated (first to 9/4 of VBREF, now one replica gate-source
       voltage above VCMB, see RV1) to at most 1.50 V, and rises by only
       about 0.14 V over the supply range. The level-shifter pull-downs and the clkgen feedback
       buffers were resized to keep below-VSS kicks out of the stress.
     - ``stress`` (own row device_stress), ``clkgen`` (vmax_v), and the stress
       deck in plain ngspice at ff, 125 C, 1.32 V.
   * - DR3
     - serious
     - X short in the dead zone leaves about 15 times the offset on Cf.
     - The X short is a boosted switch, bound Rx Ro under 1 Mohm squared.
     - ``switches`` (own row switch_x_short), and ``gain`` with 16 mismatch
       samples at tt_27C_1v20 (offset_g1, offset_g4 and the mismatch gain
       rows) and at ff, 125 C, 1.08 V (own rows
       gain_error_g1_ff_125C_1v08_mismatch and the two like it, which took
       over from the rows at ss_125C_1v08). The gain bench with 16 mismatch samples at
       ss_m40C_1v08 ran once, on the first landing's circuit and outside CI
       (design notes, Mismatch at ss_m40C_1v08).
   * - DR4
     - serious
     - The differential margin closes near 53 deg with the fold pole at
       400 MHz and 500 ohm range switches.
     - Output stage near 6 mS, range switches under 200 ohms, the real range
       switches in the stability bench.
     - ``stability`` (pm_g1) at every corner on the extracted core, and on
       the core alone in ``signoff/core.toml``.
   * - DR5
     - serious
     - 60 dB at the swing ends gives 0.56% gain error at gain 4.
     - At least 68 dB at 0.24 and 0.84 V on the corner supply.
     - ``openloop`` (own row openloop_ends) and ``gain`` at every corner.
   * - DR6
     - serious
     - Charge-held nodes without a DC path put every deck in start-up and blow
       the CI time.
     - Every deck but startup presets the charge-held nodes with .ic at the
       reference levels from an operating point, and shows it.
     - ``function`` (own row refreshed_start) and the first_tenth_mv figure of
       ``settle`` and ``settle20``. Run times in the design notes.
   * - DR7
     - moderate
     - The gain-4 load left out the parked Cf units, and the CM loop was
       checked only at gain 1 in p2.
     - pm_cm is the worst of both phases and both ranges, with the parked units
       in place.
     - ``stability`` (pm_cm) at every corner.
   * - DR8
     - moderate
     - Gain droop at the swing ends limits SFDR near 66 dB.
     - Covered by the 68 dB swing-end gain of DR5.
     - ``openloop`` and ``sfdr`` at every corner.
   * - DR9
     - moderate
     - A stopped clock leaves the charge-held nodes and VBST drifting, with no
       bound on recovery.
     - Start-up target 3 us, and the cycles after a 5 us gap are measured.
     - ``startup``, ``gaplow`` and ``gaphigh``.
   * - DR10
     - minor
     - cap_cmim carries no plate parasitics, so Cp would be missed.
     - Plate and wire loads with the kit's cparasitic in the schematic.
     - ``gain`` and ``stability`` on the schematic with those loads.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Each refresh freezes kT/C noise on the output PMOS gates. In p1 it drives
       a differential current through the output short and lands on Cf, and
       the plan's noise total did not hold it. With 0.15 pF of level-shift
       capacitance it would add about 200 uV input-referred at gain 4.
     - The noise estimate adds sqrt(2kT/Cls) times the simulated gain from a
       level-shift charge error in p1 to the held output (ls_gain, 0.6 to
       1.5 V/V over the corners). Cls is 0.75 pF a side with a 0.25 pF refresh
       capacitor, so the term is 16 to 30 uV.
     - ``noise`` at every corner: noise_g4, and the own row
       noise_level_shift (ls_uvrms at most 100 uV).

Review of the first landing
---------------------------

The landed stage was read against its netlists, benches and a clean CI run,
and the gain, settle and sfdr benches were run once at crossings that the
locked corners leave out.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - Finite op-amp gain at the swing ends. Gain 4 read -0.66% at ff, 125 C,
       1.08 V and -0.55% at 1.32 V, and 61.5 dB at the swing ends at
       ss_125C_1v08.
     - Both output gates hang on level shifts, so X sits near mid-supply. The
       fold sinks are long and run at 20 uA of cascode current, the output
       devices are wider at 250 uA quiescent, and the PMOS loads keep about
       0.22 V (see RV7 to RV10 below for the numbers).
     - ``openloop`` (openloop_ends, now at least 70 dB) at every corner, the
       own rows gain_error_g1_ff_125C_1v08 and the rows like it, the
       16-sample rows at ff, 125 C, 1.08 V (gain_error_g1_ff_125C_1v08_mismatch
       and the two like it, which took over from those at ss_125C_1v08), and
       ``make crossings``.
   * - L2
     - serious
     - VBST followed the rppd corner. With ss transistors and bcs passives at
       -40 C and 1.08 V it fell to 1.19 V and the stage failed (gain 1 -10.2%).
       With ff transistors and wcs passives one device saw 1.62 V.
     - VBST is one gate-source voltage of a replica of the switch NMOS above
       VCMB, a copy of VCMO (see RV1 to RV3).
     - ``switches``, ``clkgen``, ``stress`` and the stage benches at both
       passive crossings in ``make crossings``, and device_stress.
   * - L3
     - moderate
     - The first operating point of the stage decks at ss_m40C_1v08 converged
       only by ngspice's transient fallback.
     - With the pump at rest VBST sat a PMOS threshold below VDDD and the
       boosted drivers were barely on. For the first operating point only,
       ``benches/stage.inc`` holds VBST through 1 kohm near its level, and the
       hold is removed (``.if`` on a parameter cleared before ``reset``)
       before the transient.
     - The signoff notes of a clean CI run, which hold no transient fallback.
   * - L4
     - moderate
     - ``make crossings`` rebuilt signoff's decks in its own script and could
       not run the post scripts, so the stage decks never ran at a crossing.
     - ``crossings/crossings.toml`` includes ``signoff/pgsh.toml`` and adds the
       crossing corners, and ``make crossings`` runs every bench through
       ``signoff sim``.
     - The crossing tables in ``doc/design_notes.rst``.
   * - L5
     - minor
     - Offset of 16 mV one sigma at the gain-4 output.
     - Reported as it is.
     - offset_g1, offset_g4.
   * - L6
     - minor
     - The noise estimate had 48 uV of margin, and the extracted core adds VG
       capacitance.
     - Watched on the extracted core.
     - noise_g4 on the extracted core.

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV1
     - serious
     - The clock kicks put the largest device voltage 0.05 to 0.07 V above
       VBST, and a VCMO-referred replica sits highest at ss and sf, -40 C and
       1.32 V.
     - The replica runs at a current (50 uA into four 0.5 um by 0.13 um
       devices) that puts VBST at 1.34 V at ss_m40C_1v08 and 1.48 V at
       ss, -40 C, 1.32 V. The switches were widened (input TG NMOS 24 um and
       PMOS 80 um, short 12 um, output short 6 um, refresh NMOS 1.5 um) so
       that they meet their bounds at that level. boost_level now has a
       ceiling of 1.50 V.
     - ``switches`` and ``clkgen`` at every corner and crossing, device_stress.
   * - RV2
     - serious
     - The replica's current through the VCMO divider would move VCMO by
       25 mV per uA.
     - VCMB is a divider of its own that only the boost error amplifier's gate
       sees. The replica's current returns through a sink at the fold-sink
       density.
     - ``startup`` (cm_offset_mv), ``function`` and ``gain``.
   * - RV3
     - moderate
     - A narrow replica's threshold spread leaves VBST short at 3 sigma, and
       the old pump gave about 30 uA.
     - Four replica instances average their own mismatch draws, the error
       amplifier pair is 4 um by 1 um, and the pump has four times the flying
       capacitance (7.8 pF a side) with wider switches.
     - The own rows switch_input_spread_mismatch and
       switch_level_shift_mismatch (16 samples at ss_m40C_1v08).
   * - RV4
     - serious
     - The gain-error line summed to more than 0.5% with a 68 dB floor.
     - 70 dB at the swing ends, and the mismatch term measured at the worst
       corner.
     - openloop_ends and gain_error_g4_ff_125C_1v08_mismatch.
   * - RV5
     - serious
     - X at the output NMOS gate-source voltage left the NMOS cascodes 0.14
       to 0.17 V at ff and 125 C.
     - The output NMOS gets its own level shift and X sits near VX_REF.
     - ``openloop``, which prints the sink and cascode drain-source voltages
       (sink_vds_v, ncas_vds_v, pcas_vds_v, load_vds_v).
   * - RV6
     - minor
     - Two swapped cascodes on shared nets make no layout fault.
     - The layout fault joins a cascode gate to VBN, which LVS sees.
     - The [[fault]] of ``signoff/core.toml``.

Review of the level-shifted output stage
----------------------------------------

The change of the op-amp (both output gates on level shifts, X at VX_REF,
fold node raised) was given with the specification to a fresh reviewer before
it was simulated. The reviewer worked by reading, arithmetic and
single-device ngspice runs with ideal holds of its own, and the findings
below were then checked on the stage. Figures in the fix column are from the openloop, gain and stability runs of
the stopped ``.ci/run`` of commit a4160af on the extracted core (a commit of
a working history whose content landed in commit 2ed2f6e), unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV7
     - serious
     - The first stage made only 40 to 47 dB at X = VX_REF, because the NMOS
       side (40 um by 0.5 um sinks at 100 uA, ro about 12 kohm, cascode
       gm/gds about 20) set its output resistance. The simulated stage agreed:
       40.1 dB at ss_125C_1v08.
     - The fold sinks are 96 um by 1.5 um at 80 uA and the cascodes run at
       20 uA, with the PMOS loads and cascodes halved to match. The first
       stage now makes 45.6 dB at ss_125C_1v08 and 51.3 dB at ff_m40C_1v32.
       Gain-boosted cascodes were not needed for the 70 dB row.
     - ``openloop`` (first_ends_db, gain_ends_db) at every corner and
       crossing.
   * - RV8
     - serious
     - The whole op-amp made 61.5 to 70 dB at mid-swing and about 57 dB at the
       swing ends, so gain 4 would read near -0.65% at ff, 125 C, 1.08 V.
     - With RV7, wider output devices (60 um and 135 um by 0.35 um) at
       250 uA quiescent and all PMOS loads on the CMFB mirror, the swing-end
       gain is at least 72.0 dB at the four corners. Gain 4 reads -0.28% at
       ss_125C_1v08 and -0.33% at ff, 125 C, 1.08 V, and -0.22% to -0.41%
       over 16 mismatch samples at ss_125C_1v08.
     - openloop_ends, gain_error_g4_ff_125C_1v08 and the rows like it,
       gain_error_g4_ff_125C_1v08_mismatch.
   * - RV9
     - moderate
     - Each floating output gate is loaded by its device's Cgd times the
       stage gain, so at low frequency X reaches the gates with 0.57 to 0.76
       (NMOS) and 0.19 to 0.49 (PMOS), and the output stage loses about 2 dB.
     - Left as it is. The openloop bench holds the gates at their refreshed
       DC level, so its figure is the DC gain, while the gain and settle
       benches run the real switched network and carry the loss.
     - ``gain`` and ``settle`` at every corner, which meet their rows.
   * - RV10
     - moderate
     - The PMOS cascode kept about 0.237 V at 1.08 V with wcs passives, under
       0.25 V and under its saturation voltage plus 50 mV.
     - The PMOS load drop is 26 kohm and X sits near VX_REF (0.56 VDDA). The
       openloop bench prints the least drain-source voltage over the swing:
       PMOS cascode 0.250 V at ss_m40C_1v08, NMOS cascode 0.262 V at
       ss_125C_1v08, sinks at least 0.294 V. The saturation voltages are not
       printed, so the plus-50 mV part of the rule is not checked.
     - ``openloop`` (pcas_vds_v, ncas_vds_v, sink_vds_v) at every corner and
       crossing.
   * - RV11
     - moderate
     - With single-finger 1/50 replicas X sits 16 to 23 mV below VX_REF.
     - Accepted. The replicas are now 1/25 (2.4 um and 5.4 um by 0.35 um),
       still single fingers. The headroom figures of the openloop bench are
       read on the real X over the whole swing, so they include the offset.
     - ``openloop`` at every corner and crossing.
   * - RV12
     - moderate
     - The PMOS loads had 0.193 to 0.201 V at bcs and 1.08 V, out of
       saturation at ff and fs, 125 C.
     - The PMOS cascode reference drop went from 84 to 100 squares, which
       gives the loads 0.21 to 0.23 V at the locked corners.
     - ``openloop`` (load_vds_v) and pm_cm at every corner and crossing.
   * - RV13
     - minor
     - Each p1 share removes only about a fifth of a level-shift error once
       the gate capacitance is counted, so start-up takes about 3 us.
     - Left as it is. The start-up row is 5 us.
     - ``startup``, ``startup20``, ``gaplow`` and ``gaphigh``.
   * - RV14
     - minor
     - The split of 50 dB and 18 dB adds up to 68 dB, not 70 dB.
     - The row is the total. The stages are printed apart (first_ends_db,
       second_ends_db), and at ss_125C_1v08 they are 45.6 and 26.4 dB.
     - ``openloop``.
   * - RV15
     - minor
     - The level-shift noise term was derived from the refresh share and not
       from kT/Cls.
     - The estimate carries sqrt(2kT/Cls) of both level shifts through the
       simulated p1 gain onto Cf. Since the output gates are shorted pairwise
       in p1 (a later fix for the drift of the extracted core), that gain is
       near zero and the term reads 0.003 uV, in line with the reviewer's
       point that the term is negligible.
     - noise_level_shift and noise_g4.
   * - RV16
     - minor
     - The quiescent current was 530 to 620 uA a side against 500 uA.
     - The output stage now runs at 250 uA a side.
     - power_tt.

Review of the second landing
----------------------------

The second landing (corners closed, core drawn, model, ctrl through its flow)
was read against its netlists, layout, plots and a clean CI run, and the
extracted capacitance of every net of the core was summed. Run names below
are from the ``signoff run signoff/pgsh.toml`` of the CI run named in the
design notes unless a make target or another run is given.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L7
     - serious
     - The differential margin of the extracted stage was 55.6 deg at ff,
       125 C, 1.32 V and 56.2 deg at 1.08 V, and the common-mode margin
       55.7 deg, where CI ran no row. The wide output devices load the level
       shifts, so p2 sat at 1.3 times the crossover.
     - The nulling resistors went from 4 um to 12 um (about 1.6 kohm), so
       their zero sits near p2 and cancels part of it. Both margins now
       stay at 60 deg or more over the corners and the crossings.
     - Own rows pm_g1_ff_125C_1v08, pm_g1_ff_125C_1v32, pm_cm_ff_125C_1v08
       and pm_cm_ff_125C_1v32 (``at`` on ff_m40C_1v32), and ``make
       crossings``.
   * - L8
     - serious
     - Gain 4 read -0.33% at ff, 125 C, 1.08 V and -0.30% at ss_125C_1v08,
       of which the static finite gain explains only 0.10%.
     - The split by charge on the virtual grounds (design notes, gain
       error by term) names the missing part: the output gates float in p2
       and only 0.16 (PMOS) and 0.46 (NMOS) of the X swing reaches them, so
       the op-amp makes about 70 dB in the stage against 79 dB at DC. Cf1
       is drawn 25 nm narrower, which centres the error, and the model now
       fits the op-amp with the gates at their measured share.
     - Gain rows at every corner and at the ff hot crossings, the new
       16-sample rows at ff, 125 C, 1.08 V for each gain, model_agreement,
       and ``make gain-terms``.
   * - L9
     - moderate
     - The drawn core was not symmetric (XP 153 fF against XN 144 fF, the
       fold nodes 68.7 against 62.0 fF), because p nets took the first
       tracks and the shorts were single devices.
     - Every row of the core is its own mirror image, pairs share a split
       track or cross at the axis, every short is two mirrored halves and
       the loads are interdigitated. The worst pair is now within 0.15 of
       its allowance (1 fF or 1%).
     - The own row wiring_symmetry in ``signoff/core.toml`` (measure.symmetry
       on the extracted netlist).
   * - L10
     - moderate
     - The crossing tables predated the last changes, and stress and sfdr
       had not run at every crossing.
     - Every bench runs at every crossing through ``signoff sim`` of
       crossings/crossings.toml (``make crossings``), and the design notes
       keep the table of the final circuit with the runs that made it. Of
       those, the two clock-gap benches did not run in the time the landing
       had, and the design notes say so. The run
       found device_stress over 1.6 V at the three crossings at -40 C and
       1.32 V, which is on the pending list.
     - ``make crossings``; the crossing table of the design notes.
   * - L11
     - moderate
     - Only 60 to 80 ps CLK edges were simulated, and 1 ns edges into
       ctrl's flops stopped ngspice.
     - ctrl is clocked by CKI, a buffered copy of clkgen's p1 node, so the
       pin's edge reaches only clkgen's input inverter. Every stage deck
       drives CLK through a kit buffer, 450 ohm and 1 pF (1 ns from 10 to
       90% at the pin). The range switches now move inside p1, after the
       next stage has taken its sample.
     - Every stage deck at every corner in CI. The function bench prints how
       long the held output stays within 0.1% after the CLK edge (held_ns,
       held_change_ns).
   * - L12
     - minor
     - The stage decks run at reltol=2e-3 and were checked against 1e-3
       only.
     - settle, gain and sfdr were run once at reltol=1e-4 at their worst
       corners, and the figures stand beside the CI figures in the design
       notes.
     - Design notes, CI time.
   * - L13
     - minor
     - ctrl's netlist was parsed by hand, and the datasheet did not name the
       checks that were not run.
     - ``write_cdl`` writes the routed netlist in the kit cells' pin order
       (flow/cdl.tcl), and a short step only fixes the top line and checks
       the pin order against the kit's SPICE cells. The datasheet names the
       antenna and density checks that were not run.
     - The ``flow`` bench and its tests.

Review of the plan beyond the specification
-------------------------------------------

The plan's section on margins, gain 2, speed modes, the whole stage drawn and
the CI budget was reviewed by reading and arithmetic. Ids B1 to B5 follow the
order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - VCN and VCP are I times R of rppd, so scaling their current with a
       speed mode leaves the NMOS cascodes about 0.03 V at twice the bias
       and drops the fold node to 0.145 V at half.
     - The headroom voltages will not scale with the mode (switched
       resistors, or a leg that does not scale).
     - Open: it comes with the speed modes, with the openloop bench printing
       every drain-source voltage in each mode.
   * - B2
     - serious
     - The boost replica's 50 uA comes from a VBN mirror, so VBST would rise
       by about 0.08 V at twice the bias (1.65 V on a device) and fall by
       0.06 V at half.
     - The replica and its pump will keep their current in every mode.
     - Open: it comes with the speed modes (boost_level and device_stress in
       each mode).
   * - B3
     - serious
     - VG and OUT runs drawn in the parent between the sampler and the core
       would couple by about 5 fF over 150 um, about 2% of gain at gain 4,
       and only the macro's configuration would see them.
     - The sampler and the core abut with VG and OUT on facing edges, and
       the seam adds 0.037 fF of VG-to-OUT coupling a side.
     - ``signoff/macro.toml``: gain_error_g4 on the whole extracted macro at
       ss_125C_1v08 and at ff, 125 C, 1.08 V (design notes, Macro).
   * - B4
     - moderate
     - Rows for new ranges and modes at every corner would add at least
       4,000 s of processor time.
     - Gain 2 is folded into the gain, settle and function decks, and no
       deck was added for it. The design notes keep the processor time of
       every bench from the last CI run. The slowdown of the sampler and
       bias was measured on the gain deck before they went into every deck,
       that of clkgen after (9% on the gain deck at tt_27C_1v20).
     - The CI time table of the design notes.
   * - B5
     - minor
     - A boost-level row on the bias alone cannot run, because the pump is
       in clkgen.
     - The boost level is clkgen's row, with the drawn bias as a second leaf.
     - ``signoff/clkgen.toml``, boost_level at ss_125C_1v08 and
       ff_m40C_1v32.

Review of the third range and the new clock
-------------------------------------------

The change (Cf2 on its own switch net, GAIN[1:0] with its synchroniser and
agreement stage, ctrl clocked by CKI, 1 ns CLK edges, the 12 um nulling
resistors and the new gain, settle and function decks) was given with the
specification to a fresh reviewer, who worked by reading and arithmetic. The
review came after the first tt runs of the change and before its corners,
crossings and CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - moderate
     - The gain deck grows from 7 to 12 samples and runs 52 times, and ctrl
       from about 210 to about 595 transistors, so CI may pass 12,000 s of
       processor time.
     - Measured on the CI run rather than estimated. The table of processor
       time by bench is in the design notes.
     - The CI time table of the design notes.
   * - R2
     - moderate
     - The GAIN change at 1550 ns of the settle deck was read as landing one
       sample late, with a clipped gain-4 hold before the gain-2 steps.
     - No change. The stretched hold is the 19th (CLK low from 1850 to
       2300 ns), so the fourth CKI edge after 1550 ns is the one at the
       start of hold 20, and hold 20 reads -0.604 V at tt (gain 2 at
       -0.3 V). The figure leaves hold 20 out for its recovery from the
       stretch, not for its gain.
     - ``settle`` (error_g2_pct) at every corner.
   * - R3
     - minor
     - The comment called the 12 um resistor three times 1/gm2. It is about
       1.6 kohm, eight times 1/gm2, and its zero (about 230 MHz) sits near
       p2, so the margin depends on the resistor corner.
     - The comment now says so. The margin was run with wcs resistors at
       ff, 125 C: 69.2 deg at 1.08 V and 68.9 deg at 1.32 V, above the
       bcs figures.
     - ``signoff sim crossings/crossings.toml stability --corner
       ff_m40C_1v32_wcs --at temp=125 --at vdd=1.08,1.32``; the ff hot rows
       with bcs resistors.
   * - R4
     - minor
     - No transistor deck changes GAIN inside a flop's setup window, and
       the function check would pass a latency of 3 or 5 edges.
     - The Icarus bench around the model (rtl/ctrl_tb.sv) changes GAIN
       across edges with the two bits skewed, so an edge captures 00 or 11,
       and checks that every held sample is at the old or the new gain and
       at the new one from the fourth edge on. The transistor netlist runs
       the same codes in rtl/ctrl_cells.sp.
     - logic_bench, and ``bash rtl/cells.sh``.
   * - R5
     - minor
     - Every range of the gain deck ended on 0 V, so a range that started
       a sample early would not show, and the RST_N release was not stated.
     - The gain-1 and gain-2 runs now end on -0.3 V, and the deck states
       the release at 3 ns.
     - ``gain`` at every corner.

Review of the smaller control logic
-----------------------------------

ctrl lost its two-flop release synchroniser, and the gain, settle, stress
and model decks became two samples shorter, to cut CI's processor time. The change was given with the specification to a fresh
reviewer, who worked by reading and arithmetic before it was merged. The
plan that was reviewed had no port buffers. C1 brought the input buffers
back, and a failed stress row (design notes) brought back the output
buffers.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - moderate
     - With no buffer on RST_N, a slow ramp at the pin reaches ten reset
       pins with different thresholds. A 1 ms ramp and a 30 mV spread
       release one GAIN_Q flop about 250 samples after the switches, so
       GAIN_Q names gain 1 for gain-4 samples, and other orders give a
       gain of 4/3.
     - The flow buffers the ports again, as before, so RST_N passes one
       buf_1 and releases every flop from one sharp edge. The datasheet
       says so.
     - The routed netlist of ``make flow``. rtl/ctrl_cells.sp with RST_N
       ramped over 900 ns passed its 792 checks (ngspice outside CI); a
       millisecond ramp was not simulated.
   * - C2
     - moderate
     - A gain-2 range that starts a sample late, or a gain-4 range that
       starts a sample early, shows only in the gain-2 fit, and a GAIN edge
       near a CKI rise lands on either side of it by corner.
     - The GAIN edge sits in the middle of p2 (275 ns), 25 ns from the next
       CKI rise and 75 ns from the last. The gain-2 fit is the own row
       gain_error_g2 (within 0.5% at every corner), so both slips fail it
       (about -25%, and several percent with the gain-4 sample clipped).
       The function bench takes the gain of every held sample from GAIN_Q.
     - ``gain`` (gain_error_g2) and ``function`` at every corner.
   * - C3
     - minor
     - Gain 1 is fitted on the first four samples after the operating
       point, and the charge-held loops may not have reached their periodic
       state by then.
     - No change. The decks start from the refreshed state that their
       initial conditions give, which the own row refreshed_start holds
       (first and tenth held samples of one level within 0.2 mV). The
       four-sample fit agrees with the six-sample one within 0.001% at tt
       and at 125 C, 1.08 V.
     - ``function`` (refreshed_start) at every corner; ``gain`` at tt with
       its 125 C points, before and after.
   * - C4
     - moderate
     - The saving on one gain deck, scaled to the whole of CI, may still
       leave the processor time above 12,000 s.
     - Measured on a clean-clone ``.ci/run`` rather than scaled. The design
       notes keep its table of processor time by bench.
     - The CI time section of the design notes.
   * - C5
     - moderate
     - Gain 2 and a two-bit GAIN go beyond the two ranges of the
       specification and cost flops and deck samples.
     - No change. Gain 2 is part of the product's requirement, beyond the
       specification's two ranges, and holds rows of its own.
     - gain_error_g2, settle_g2 and their mismatch rows.
   * - C6
     - minor
     - The port description did not say that bits changing more than a
       period apart make two changes, that the latency is four or five
       edges, or that GAIN_Q reads 2 for a reserved 3.
     - The datasheet's gain control section states all three.
     - The logic bench (rtl/ctrl_tb.sv) changes GAIN with skewed bits and
       checks the gain of every held sample against GAIN_Q.
