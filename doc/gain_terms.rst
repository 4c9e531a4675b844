Gain error of gain 4, term by term
==================================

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
--------------------------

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
----------------------------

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
-------------------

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
----------------------------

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
-------------------------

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
