pgsh datasheet
==============

pgsh is a fully differential switched-capacitor sample-and-hold with a gain of
1, 2 or 4, made for the phase-current ADC of a motor-drive chip on IHP SG13G2.
It samples at 10 MS/s and hands a held differential output of up to 1.2 Vpp
to the next ADC stage, which loads each output with 2 pF. Gain 1 takes
+-0.6 V differential at the input, gain 2 +-0.3 V and gain 4 +-150 mV. Every
device is an sg13_lv transistor, a cap_cmim or an rppd resistor of the kit,
and the gain control is kit standard cells.

Operation
---------

The clock period is split into two phases. While CLK is high (p1) the input
transmission gates track the input onto the bottom plates of Cs (four 250 fF
units a side), and the op-amp output is reset. The advanced phase p1a opens
the top-plate switches first, which fixes the charge on the virtual grounds,
so the fall of p1a is the sampling instant. While CLK is low (p2) the bottom
plates are shorted together and the charge moves onto Cf (one unit at gain 4,
two at gain 2, four at gain 1). The output settles to Cs/Cf times the sample
and is valid at the next rising edge of CLK, where the next stage takes it.
Cf1, the unit that is in the loop at every gain, is drawn 25 nm narrower than
the others. By the ratio of areas (25 nm of 12.85 um, arithmetic, not a
simulation) that raises gain 4 by 0.19%, gain 2 by 0.10% and gain 1 by 0.05%,
and centres the gain error that the op-amp's floating output gates leave.

The op-amp is a PMOS-input folded cascode with a class-AB output. Both output
gates hang on switched-capacitor level shifts from the first-stage output, so
slew current comes without quiescent current, and the first stage sits near
mid-supply where its cascodes keep their headroom. Miller capacitors with rppd
nulling resistors compensate it, and the common-mode feedback senses the
outputs through cap_cmim dividers. Every NMOS switch that passes a mid-supply
voltage has a boosted gate, one replica gate-source voltage above a copy of
the input common mode, so its overdrive follows the NMOS threshold.

::

              +-----------+  p1 p1a p2, complements, boosted p1h p2h
    CLK ----->|  clkgen   |-------------------------+
              +-----------+                         |
                    | CKI                           |
              +-----------+  biases, VCMI, VCMO     |
    IBIAS --->|   bias    |--------------+          |
              +-----------+              |          |
              +-----------+   VGP, VGN   v          v
    INP ----->|  sampler  |<-------->+--------------------+----> OUTP --- 2 pF
    INN ----->| TG, Cs, Cf|          | core: opamp + cmfb |----> OUTN --- 2 pF
              | range sw. |<---------+--------------------+
              +-----------+   OUTP, OUTN (Cf returns)
                    ^ SW2, SW2_N, SW34, SW34_N
              +-----------+
    GAIN ---->|   ctrl    |----> GAIN_Q
    RST_N --->|           |<---- CKI
              +-----------+

Gain control
------------

GAIN[1:0] selects the gain: 0 gain 1, 1 gain 2, 2 gain 4, and 3 is reserved
and runs as gain 4. It is asynchronous to CLK. ctrl runs on CKI, a buffered
copy of clkgen's p1 phase, synchronises each bit with two flops and applies a
code only when two successive synchronised codes agree, so a change of both
bits (1 to 2 or back) never shows a third gain, provided that both bits
settle within one CLK period of each other. Bits that change further apart
make two changes, and the code between them can reach the switches for a
sample or more, with GAIN_Q naming it. The range switches move at
the fourth rising CKI edge after GAIN changes, or the fifth if the change
falls inside a flop's setup window, and always just after p1 begins, once the
next stage has taken the held sample. For example, GAIN changed from 0 to 1
30 ns into p1 of period 2 moves the switches at the start of period 6, and
the sample held at the end of period 6 is the first at gain 2. GAIN_Q[1:0]
copies the switches at the falling CKI edge and names the gain of the sample
that the next stage takes at the following rising CLK edge (2 for a reserved
3). It changes a few nanoseconds after the CLK fall, once p1 has fallen, so it
is read at the rising CLK edge.

RST_N clears ctrl at once. In reset the stage runs at gain 1 with GAIN_Q at
0, and a GAIN set before the release reaches the switches at the fourth
rising edge after it (the fifth if the release falls inside a setup window).
The release needs no synchroniser of its own, because at the first edge
after it every flop but the first synchroniser stage already has its reset
state at its input. RST_N passes one buffer before the flops, so a slow
ramp at the pin still releases all of them at once.

The held output stays within 0.1% of full scale for a while after the rising
CLK edge, until the p1 reset begins. The function bench prints the least of
that time over its holds, apart for holds followed by a change of gain. Both
are in the table "Held output after the rising CLK edge" under Performance,
at every corner, and they are the same within 0.01 ns, because a change of
gain moves the switches only once p1 has begun.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - op-amp, CMFB, bias and sampler
   * - VDDD
     - supply
     - equal to VDDA
     - clock generator and ctrl
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - INP, INN
     - input
     - common mode VDDA/2, 1.2 Vpp (gain 1), 0.6 Vpp (gain 2) or 0.3 Vpp (gain 4) differential
     - input, tracked in p1 and taken at the fall of p1a
   * - OUTP, OUTN
     - output
     - common mode VDDA/2, 1.2 Vpp differential, 2 pF a side
     - held output, valid at the rising edge of CLK
   * - CLK
     - input
     - CMOS on VDDD, 50% duty, 10 MS/s
     - sample clock, high in p1
   * - GAIN1, GAIN0
     - input
     - CMOS on VDDD, asynchronous
     - GAIN[1:0]: 0 gain 1, 1 gain 2, 2 gain 4, 3 reserved (gain 4)
   * - RST_N
     - input
     - CMOS on VDDD, asynchronous
     - 0 resets ctrl (gain 1), GAIN applied from the fourth rising CKI edge after the release
   * - GAIN_Q1, GAIN_Q0
     - output
     - CMOS on VDDD
     - GAIN_Q[1:0], the gain code of the held sample
   * - IBIAS
     - input
     - 10 uA into the pin
     - reference current

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDDA and VDDD
     - 1.08 to 1.32 V, equal
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 10 MS/s, 50% duty (20 MS/s is a stretch case at gain 1)
   * - CLK edge at the pin
     - 1 ns from 10% to 90% (a kit sg13g2_buf_4 through 450 ohm into 1 pF in
       every stage bench); the edge reaches only clkgen's input inverter
   * - RST_N and GAIN edges at the pins
     - 0.1 ns in the stage benches (RST_N released 3 ns into the first p1);
       ctrl takes both through kit buffers
   * - Source impedance
     - 50 ohm a side
   * - Load
     - 2 pF a side
   * - Reference current
     - 10 uA

Sign-off corners are tt_27C_1v20, ss_125C_1v08 (slowest), ss_m40C_1v08
(least headroom) and ff_m40C_1v32, with 16 mismatch samples at tt_27C_1v20
for gain and offset.

Performance
-----------

The figures come from the ``.ci/run`` of commit 18aab16 on a clean clone
(3715 s on 8 cores, 24,636 s of processor time), and the tables are written
from its run folders by doc/results.py. Every configuration in signoff/
(pgsh, core, sampler, clkgen, bias and macro) ended with SIGNOFF PASS, and
every planted fault of every configuration was caught. The stage benches
ran every drawn block as its extraction. The ``.ci/run`` of commit 8dd4185,
the same circuit with documents changed, ended with SIGNOFF PASS on every
configuration as well; the tables were not rewritten from it.
The last two columns give the worst figure over the nine crossings that the
locked corners leave out, from ``make crossings`` on commit a33f910 (the same
circuit).

The start-up benches end their records at 2 us (10 MS/s) and 1.1 us (20 MS/s)
to save CI time, so a start-up slower than about 1.7 us or 0.95 us would fail
its row although the limit is 5 us. After a clock gap the stage needs a few
samples: after CLK was held low or high for 5 us the first settled sample
comes within 0.35 us (gap rows, extracted stage, in the runs named above; the
worst is 0.351 us at ss_m40C_1v08 over the corners and at ss_m40C_1v08_bcs
over the crossings). After one hold stretched to 450 ns the next two samples
at ss_125C_1v08 are 26.4 mV and 1.9 mV off (read off the settle bench's record
of the ``.ci/run`` named above, extracted stage). No bench prints that figure,
so it is given for that corner alone, with no worst over the corners or the
crossings. While CLK stops, VBST falls by about 1 V/us, so the held output
follows input changes by about 25 mV after a 450 ns stop (settle bench at
ss_m40C_1v08 in the ``.ci/run`` of commit 8ed69f4, extracted stage, input
moving during the stop; design notes). It too is given for that corner alone,
with no worst over the corners or the crossings. With a still input such a
hold keeps its sample within the settling figures (settle bench).

Every row of the specification and every row of the project's own is listed
with its limit, least, typical (tt_27C_1v20) and worst figure, and the corner
or sample of the worst. The source column says what was simulated.
"Extracted stage" means the whole stage with the core, the sampler, clkgen
and bias from their drawn layouts (Magic's capacitance extraction) and ctrl
as its routed kit cells. "Extracted core" means a bench of the op-amp and CMFB
from their layout with the hold network around them, and "schematic switch
cells" the switch bench, which measures the sampler's switch cells from the
schematic. "Model" means the real-number model with
its parameters from block simulations at the same corner. Noise is an
estimate from .noise plus kT/C, because ngspice has no periodic noise
analysis. The offset rows are reported, untrimmed, as the standard deviation
of 16 mismatch samples at tt_27C_1v20.

.. include:: results_table.rst

Unmet rows and open items
-------------------------

Every binding row and every row of the project's own was met at the locked
corners in the last CI run. The stretch row settle_g1_20m (gain 1 at 20
MS/s) misses its 0.1% (0.84% at ss_m40C_1v08); it gates nothing and belongs
to the fast speed mode. signoff/pending also lists the crossing misses below
and the CI time: the last CI run (commit 8dd4185, clean clone) took 2711 s
on 8 cores and 17,389 s of processor time, against an aim of 30 minutes and
12,000 s. On a machine with 2 cores it would take about 8,700 s, past CI's
stop at 7,200 s (design notes, CI time).

Layout
------

pgsh is one macro of 493.0 um by 365.6 um (180,241 um2; signoff/macro.toml
reads 1.8024e+05 um2 in the ``.ci/run`` of commit 8dd4185), drawn by
layout/pgsh.tcl from the drawn blocks and ctrl's routed GDS, with its LEF
written by Magic. The sampler sits under the core with VGP, VGN, OUTP and
OUTN on their facing edges, so these nets cross no wiring of the macro.
clkgen and ctrl sit to the left and bias to the right. VDDA and VDDD have
straps of their own, and VSS is one net. About half of the area is still
empty, above ctrl and beside bias.

.. image:: macro_layout.png
   :width: 90%

.. list-table:: Pins of the macro (LEF frame, origin at the lower left)
   :header-rows: 1

   * - Pin
     - Edge
     - x (um)
     - y (um)
     - Layer
   * - INP, INN
     - bottom
     - 262.5, 293.5
     - 0.1
     - Metal4
   * - OUTP, OUTN
     - top
     - 259.0, 297.0
     - 365.5
     - TopMetal2
   * - CLK
     - left
     - 0.1
     - 34.15
     - Metal3
   * - GAIN0, GAIN1, RST_N
     - left
     - 0.1
     - 231.32, 240.56, 241.40
     - Metal3
   * - GAIN_Q1, GAIN_Q0
     - top
     - 185.0, 186.0
     - 365.5
     - Metal4
   * - IBIAS
     - bottom
     - 379.0
     - 0.1
     - Metal4
   * - VDDA
     - top strap, x 208 to 358
     - 355.5
     - 363.1
     - TopMetal1
   * - VDDD
     - left strap, x 1 to 6
     - 3.5
     - 108.0
     - TopMetal1
   * - VSS
     - bottom strap, x 198 to 365
     - 278.0
     - 2.5
     - TopMetal2

Each block is drawn by its own Magic script from the kit's device
generators and passes DRC with zero errors and LVS with a match in its own
configuration. The core, the sampler, clkgen and bias run in every stage
bench as their extractions. Each area is the one that the block's own
configuration printed in the ``.ci/run`` of commit 8dd4185:

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Script
     - Area (um2)
     - Own rows
   * - core (op-amp and CMFB)
     - layout/core.tcl
     - 27,872
     - pm_g1, wiring symmetry, kit rules
   * - sampler
     - layout/sampler.tcl
     - 17,791
     - Cs/Cf ratio of each range, VG-to-OUT coupling, wiring symmetry, kit rules
   * - clkgen with the boost pump
     - layout/clkgen.tcl
     - 27,666
     - shortest non-overlap, boost level, wiring symmetry, kit rules
   * - bias
     - layout/bias.tcl
     - 19,686
     - reference levels against the schematic, kit rules

In the core every row is mirrored about the axis of the input pair with the
p and n devices swapped, and every short is two mirrored halves. The
sampler's Cs and Cf units of both sides sit in one common-centroid array with
a ring of dummies and a grounded grid between the units, so Cs and every Cf
combination share one centroid. VG couples 0.017 fF into OUT against a bound
of 0.12 fF (vg_out_coupling of signoff/sampler.toml in the ``.ci/run`` of
commit 18aab16, extracted sampler; a capacitance of the layout, which no
corner moves).
clkgen draws its two phase paths as mirror images. bias interdigitates its
mirrors with dummies and draws each divider as matched rppd segments.

The gain control is routed by the kit's stock OpenROAD flow (``make flow``)
in 40 cells (10 flops) on a 100.8 um by 105.84 um die, and OpenROAD's
write_cdl writes its netlist for the stage benches.

Crossings
---------

The crossings that the locked corners leave out (ff at 125 C and both supply
ends, sf and fs at -40 C and 1.08 V, ss and sf at -40 C and 1.32 V, ss
transistors with bcs passives at both temperature ends, ff transistors with
wcs passives at -40 C and 1.32 V) ran through ``signoff sim`` on the stage
with every block extracted (``make crossings`` on commit a33f910), and the
results table gives the worst crossing of each row; the design notes hold
the whole table. CI holds the gain errors and both phase margins at ff,
125 C on both supply ends with own rows, and the 16-sample gain rows at ff,
125 C, 1.08 V. Every run ended, and two figures miss the project's own
bounds, both on signoff/pending:

- VBST at ff, 125 C, 1.08 V is 1.159 V, under the floor of 1.2 V, and every
  switch still meets its bound there.
- The largest voltage across a device reaches 1.648 V at ss, -40 C, 1.32 V
  and 1.622 V at sf, -40 C, 1.32 V, against 1.6 V. It is the drain-source
  voltage of the upper NMOS of a two-high stack in a kit cell of ctrl, at
  the switch move.

The stretch row settle_g1_20m misses at five crossings as well (worst
0.382% at sf, -40 C, 1.08 V).

Checks not run
--------------

These checks were not run on any part of pgsh, and nothing here shows that
they pass:

- Antenna rules, on the drawn blocks, the macro and ctrl's routed layout. signoff's
  DRC notes that it runs none.
- Density rules, which signoff runs only on cells marked as finished tiles.
  No block, nor the macro, is one, so none was filled or checked for
  density.
- Transient noise: ngspice's devices are silent in transient, so the noise
  figures are estimates from .noise plus kT/C.

Model records
-------------

The records that CI cannot afford run on the model with ``make
model-records``. The run below is on commit 3be3cec, with the model's
parameters from its bench at tt_27C_1v20 (agreement with the stage
0.064 mV). The model's op-amp transfer is fitted with the output gates at
their measured share of the X swing, so these figures carry the op-amp as
the stage sees it, and nothing of the sampling switches, whose distortion
shows only in the 64-sample transistor record (SFDR in the table above). No
record failed. The records ran at tt_27C_1v20 alone, not at the other
corners or at the crossings.

.. list-table:: Model records, tt_27C_1v20 (model)
   :header-rows: 1

   * - Record
     - Figure
   * - 4096-sample coherent spectrum, gain 1, 1.2 Vpp, tone in bin 449 (1.096 MHz)
     - SFDR 102.2 dB, largest spur in bin 1347 (third harmonic)
   * - 4096-step full-scale ramp, gain 1 (+-0.6 V)
     - INL -0.026 LSB (-7.5 uV), DNL -7.8e-5 LSB, slope 0.99979
   * - 4096-step full-scale ramp, gain 2 (+-0.3 V)
     - INL 0.038 LSB (11.2 uV), DNL -1.1e-4 LSB, slope 1.99985
   * - 4096-step full-scale ramp, gain 4 (+-0.15 V)
     - INL -0.064 LSB (-18.7 uV), DNL -1.9e-4 LSB, slope 4.00024

Here an LSB is one ramp step at the output, 0.293 mV, the step of a 12-bit
code over 1.2 V.

Plots
-----

The plots are made by doc/plots.py from the run folders of the ``.ci/run``
of commit 3be3cec and from ``make model-records`` on that commit; the
analog blocks have not changed since, but ctrl and the decks have.

.. figure:: settle_g4.png
   :width: 90%

   Full-scale steps at gain 4 at ss_125C_1v08, the corner of the worst
   settling error (extracted core).

.. figure:: sfdr.png
   :width: 90%

   Spectrum of the 64-sample transistor record at ss_m40C_1v08, the corner of
   the lowest SFDR (extracted core), and of the 4096-sample model record at
   tt_27C_1v20 (model).

.. figure:: loop_gain.png
   :width: 90%

   Differential loop gain at gain 1 in p2 with the next stage as load, at
   ff_m40C_1v32, the corner of the least phase margin (extracted core).
