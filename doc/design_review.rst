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
     - VBST is regulated to 9/4 of VBREF (1.28 to 1.50 V over the corners) and
       never follows VDDA. The level-shifter pull-downs and the clkgen feedback
       buffers were resized to keep below-VSS kicks out of the stress.
     - ``stress`` (own row device_stress), ``clkgen`` (vmax_v), and the stress
       deck in plain ngspice at ff, 125 C, 1.32 V.
   * - DR3
     - serious
     - X short in the dead zone leaves about 15 times the offset on Cf.
     - The X short is a boosted switch, bound Rx Ro under 1 Mohm squared.
     - ``switches`` (own row switch_x_short). The gain bench with 16 mismatch
       samples at ss_m40C_1v08 is not run yet (pending).
   * - DR4
     - serious
     - The differential margin closes near 53 deg with the fold pole at
       400 MHz and 500 ohm range switches.
     - Output stage near 6 mS, range switches under 200 ohms, the real range
       switches in the stability bench.
     - ``stability`` (pm_g1) at every corner. The extracted core is not drawn
       yet (pending).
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
       ``settle``, ``settle20`` and ``gain``. Run times in the design notes.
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
