# pgsh

pgsh is a fully differential switched-capacitor sample-and-hold with a gain of
1, 2 or 4, for the phase-current ADC of a motor-drive chip on IHP SG13G2. It
samples at 10 MS/s and hands a held differential output to the next ADC stage,
which loads each output with 2 pF. A PMOS-input folded-cascode op-amp drives a
class-AB output whose two gates are fed from the first-stage output through
switched-capacitor level shifts refreshed every phase, so slew current comes
without quiescent current and the first stage sits near mid-supply.
Common-mode feedback is switched-capacitor too. Every NMOS switch that passes
a mid-supply voltage has a boosted gate, one replica gate-source voltage above
a copy of VCMO, so its overdrive tracks the NMOS threshold. Every device is an
sg13_lv transistor, a cap_cmim or an rppd resistor of the kit. Every analog block
(the op-amp with its common-mode feedback, the sampler, clkgen and bias) is
drawn by its own Magic script from the kit's device generators, and every
stage bench simulates the extracted core, sampler and bias (clkgen still as
its schematic, see `signoff/pending`). layout/pgsh.tcl places them
with ctrl's routed layout into one macro with its LEF. The gain control
(rtl/ctrl.sv) goes through the kit's stock OpenROAD flow, and its routed
netlist of kit cells, written by OpenROAD's write_cdl, runs as transistors in
every stage bench. A real-number model (model/pgsh.sv) takes its parameters
from block simulations at each corner.

```
            +-----------+  P1 P1A P2, complements, boosted P1H P2H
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
```

During P1 (CLK high) the input TGs track the input onto the bottom plates of
Cs while the op-amp is reset. P1A falls first and fixes the charge on the
virtual grounds, which is the sampling instant. During P2 the bottom plates are
shorted and the charge moves onto Cf, so the output settles to Cs/Cf times the
sample and is valid at the rising edge of CLK. Cs is four 250 fF units a side.
Cf is one unit at gain 4, two at gain 2 and four at gain 1, and Cf1 is drawn
25 nm narrower than the others to centre the gain error that the op-amp's
floating output gates leave (design notes).

ctrl runs on CKI, a buffered copy of clkgen's P1 node, so the edge at the CLK
pin reaches only clkgen's input inverter. It synchronises each GAIN bit with
two flops and applies a code only when two successive synchronised samples
agree, so a two-bit change whose bits settle within one period never shows an
intermediate gain. The range
switches therefore move at the fourth rising CKI edge after GAIN changes (the
fifth if the change falls in a flop's setup window), always at the start of
P1, after the next stage has taken the held sample. GAIN_Q follows at the
falling CKI edge and names the gain of the held sample. While RST_N is low
the stage runs at gain 1, and a GAIN set before the release takes effect at
the fourth rising edge after it.

## Getting started

```
make typical   # the whole stage at tt_27C_1v20, all three gains, with its figures
make test      # installs numpy and pytest, then runs the measurement tests
```

Both build the drawn blocks first (`make layout`, Magic with the kit's device
generators, into `build/layout/`). `make signoff` runs the whole sign-off
(`signoff run` on every configuration in `signoff/`: the stage, each drawn
block and the macro), `make flow` the OpenROAD flow of ctrl into
`build/flow/`, `make macro` the macro and its LEF, `make
bench-NAME` one bench at typical, `make model-records` the 4096-sample
spectrum and the ramps on the model, and `make crossings` every bench at the
crossings that the locked corners leave out (`crossings/crossings.toml`,
outside CI). `make gain-terms` splits the gain error of gain 4 into its terms
(`crossings/gain_terms.toml`, outside CI), and `bash rtl/cells.sh` runs ctrl's
routed netlist alone as transistors through every GAIN code. `make layout-png` and `make macro-png` draw `doc/core_layout.png` and `doc/macro_layout.png`, and `doc/plots.py`
(with matplotlib) draws the datasheet's other plots from a signoff run's
folders and from `make model-records`. `.ci/run` is what CI runs: the tests,
then `signoff run` on every configuration in `signoff/`, then the pending list.

The project needs ngspice 45, Magic, Icarus Verilog 13, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) and the IHP SG13G2 kit in
`$PDK_ROOT`, Python 3 with numpy and the klayout module, and the sign-off
command `signoff`. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stay open in `signoff/pending` the
verdict is `SIGNOFF OPEN`. The measurement scripts use numpy alone, because
none of them needs scipy.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | op-amp, CMFB, bias and sampler |
| VDDD | supply | equal to VDDA | clock generator and ctrl |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | common mode VDDA/2, 1.2 Vpp (gain 1), 0.6 Vpp (gain 2) or 0.3 Vpp (gain 4) differential | input |
| OUTP, OUTN | output | common mode VDDA/2, 1.2 Vpp differential | held output, valid at the rising CLK edge |
| CLK | input | CMOS on VDDD, 10 MS/s, 1 ns edges simulated | sample clock |
| GAIN1, GAIN0 | input | CMOS on VDDD, asynchronous | GAIN[1:0]: 0 gain 1, 1 gain 2, 2 gain 4, 3 reserved (runs as gain 4), from the fourth rising edge after a change |
| RST_N | input | CMOS on VDDD, asynchronous | 0 resets ctrl at once (gain 1), GAIN applied from the fourth rising edge after the release |
| GAIN_Q1, GAIN_Q0 | output | CMOS on VDDD | GAIN_Q[1:0], the gain code of the held sample (2 for a reserved 3), valid around the rising CLK edge |
| IBIAS | input | 10 uA into the pin | reference current |

## Results

The table lists every row of `signoff/pgsh.toml` and `signoff/core.toml`
with its worst figure and where it sits, the typical figure at tt_27C_1v20
where one was run, and what was simulated. "Extracted stage but clkgen" means the
whole stage with the core, the sampler and bias from their drawn layouts
(capacitance extraction), clkgen as its schematic and ctrl as its routed kit
cells, "extracted core" a bench of the drawn op-amp
and CMFB with the hold network around them, "schematic switch cells" the
switch bench on the sampler's schematic cells, and "model" the real-number model with its parameters from
block simulations at the same corner. The datasheet (`doc/datasheet.rst`) has
the same rows with their least figures, the further figures and the plots.
Rows that stay open are in `signoff/pending` with their figures. The last two
columns give the worst figure over the nine crossings that the locked corners
leave out (`make crossings`). They are blank for rows that hold at one corner
or take mismatch samples or an `at` point. The crossing run predates the
eight-sample gain deck and the model's settling time constant (design notes).

<!-- results: generated by doc/results.py -->
From the .ci/run of commit f2d4d78 on a clean clone, with the worst at a crossing from the run named in the design notes (Crossings, On the final circuit).

| Row | Limit | Worst | Where | Typical | Unit | Status | Source | Worst at a crossing | Crossing |
|---|---|---|---|---|---|---|---|---|---|
| settle_g4 | at most 0.1 | 0.026764 | ss_125C_1v08 | 0.001003 | % | met | extracted core | 0.01132 | ss_m40C_1v08_bcs |
| gain_error_g1 | at least -0.5, at most 0.5 | -0.05465 | ss_125C_1v08 | -0.02193 | % | met | extracted core | -0.07694 | ff_125C_1v08 |
| gain_error_g4 | at least -0.5, at most 0.5 | -0.089204 | ss_125C_1v08 | 0.01384 | % | met | extracted core | -0.1264 | ff_125C_1v08 |
| gain_error_g1_mismatch | at least -0.5, at most 0.5 | -0.10383 | tt_27C_1v20 sample 6 |  | % | met | extracted core |  |  |
| gain_error_g4_mismatch | at least -0.5, at most 0.5 | 0.18148 | tt_27C_1v20 sample 15 |  | % | met | extracted core |  |  |
| sfdr_g1 | at least 62 | 79.97 | ss_m40C_1v08 | 81.8 | dB | met | extracted core | 78.18 | fs_m40C_1v08 |
| pm_g1 | at least 55 | 65.364 | ff_m40C_1v32 | 66.87 | deg | met | extracted core | 61.5 | ff_125C_1v32 |
| noise_g4 | at most 250 | 189.59 | ss_125C_1v08 | 169.2 | uVrms | met | extracted core, estimate | 197.2 | ff_125C_1v08 |
| power_tt | at most 6 | 1.4337 | tt_27C_1v20 | 1.434 | mW | met | extracted core |  |  |
| function_tt | at most 2 | 0.028328 | tt_27C_1v20 | 0.02833 | % | met | extracted core |  |  |
| function | at most 2 | 0.07369 | ss_125C_1v08 | 0.02833 | % | met | extracted core | 0.09239 | ss_m40C_1v08_bcs |
| pm_cm | at least 45 | 65.576 | ff_m40C_1v32 | 68.94 | deg | met | schematic op-amp and CMFB | 62.02 | ff_125C_1v08 |
| startup | at most 5 | 1.2005 | ff_m40C_1v32 | 0.9008 | us | met | extracted core | 1.101 | sf_m40C_1v32 |
| model_agreement | at most 2 | 0.051 | ss_m40C_1v08 | 0.01493 | mV | met | model |  |  |
| logic_bench | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | RTL in Icarus |  |  |
| logic_reset | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | RTL in Icarus |  |  |
| flow_setup | at least 0 | 4.1453 | tt_27C_1v20 | 4.145 | ns | met | routed netlist |  |  |
| flow_hold | at least 0 | 0.0742 | tt_27C_1v20 | 0.0742 | ns | met | routed netlist |  |  |
| flow_route | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | routed netlist |  |  |
| offset_g1 | reported | 2.4482 | tt_27C_1v20, sigma of 16 samples |  | mV | stretch, measured | extracted core |  |  |
| offset_g4 | reported | 6.2846 | tt_27C_1v20, sigma of 16 samples |  | mV | stretch, measured | extracted core |  |  |
| sfdr_g1_stretch | at least 68 | 79.97 | ss_m40C_1v08 | 81.8 | dB | stretch, met | extracted core | 78.18 | fs_m40C_1v08 |
| settle_g1_20m | at most 0.1 | 0.84017 | ss_m40C_1v08 | 0.09222 | % | stretch, missed | extracted core | 0.3762 | fs_m40C_1v08 |
| refreshed_start | at least -0.2, at most 0.2 | 0.0198 | ss_m40C_1v08 | -0.0016 | mV | met | extracted core | -0.0046 | ss_m40C_1v08_bcs |
| device_stress | at most 1.6 | 1.5834 | ff_m40C_1v32 | 1.459 | V | met | extracted core | 1.641 | ss_m40C_1v32 |
| openloop_ends | at least 70 | 72.023 | ss_125C_1v08 | 78.41 | dB | met | extracted core | 71.89 | ff_125C_1v08 |
| gain_error_g2 | at least -0.5, at most 0.5 | -0.065344 | ss_125C_1v08 | -0.01018 | % | met | extracted core | -0.09373 | ff_125C_1v08 |
| settle_g2 | at most 0.1 | 0.002617 | ss_m40C_1v08 | 0.0004916 | % | met | extracted core | 0.003725 | ss_125C_1v08_bcs |
| gain_error_g2_mismatch | at least -0.5, at most 0.5 | -0.099638 | tt_27C_1v20 sample 6 |  | % | met | extracted core |  |  |
| offset_g2 | reported | 3.6878 | tt_27C_1v20, sigma of 16 samples |  | mV | stretch, measured | extracted core |  |  |
| gain_error_g1_ff_125C_1v08_mismatch | at least -0.5, at most 0.5 | -0.15249 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 sample 6 |  | % | met | extracted core |  |  |
| gain_error_g2_ff_125C_1v08_mismatch | at least -0.5, at most 0.5 | -0.17684 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 sample 6 |  | % | met | extracted core |  |  |
| gain_error_g4_ff_125C_1v08_mismatch | at least -0.5, at most 0.5 | -0.20603 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 sample 9 |  | % | met | extracted core |  |  |
| gain_error_g2_ff_125C_1v08 | at least -0.5, at most 0.5 | -0.09383 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 |  | % | met | extracted core |  |  |
| gain_error_g2_ff_125C_1v32 | at least -0.5, at most 0.5 | -0.038368 | ff_m40C_1v32 temp=125 vdd=1.32 vddd=1.32 |  | % | met | extracted core |  |  |
| gain_error_g1_ff_125C_1v08 | at least -0.5, at most 0.5 | -0.076955 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 |  | % | met | extracted core |  |  |
| gain_error_g1_ff_125C_1v32 | at least -0.5, at most 0.5 | -0.042058 | ff_m40C_1v32 temp=125 vdd=1.32 vddd=1.32 |  | % | met | extracted core |  |  |
| gain_error_g4_ff_125C_1v08 | at least -0.5, at most 0.5 | -0.12664 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 |  | % | met | extracted core |  |  |
| gain_error_g4_ff_125C_1v32 | at least -0.5, at most 0.5 | -0.032638 | ff_m40C_1v32 temp=125 vdd=1.32 vddd=1.32 |  | % | met | extracted core |  |  |
| pm_g1_ff_125C_1v08 | at least 55 | 61.856 | ff_m40C_1v32 temp=125 vdd=1.08 |  | deg | met | extracted core |  |  |
| pm_g1_ff_125C_1v32 | at least 55 | 61.501 | ff_m40C_1v32 temp=125 vdd=1.32 |  | deg | met | extracted core |  |  |
| pm_cm_ff_125C_1v08 | at least 45 | 62.021 | ff_m40C_1v32 temp=125 vdd=1.08 |  | deg | met | schematic op-amp and CMFB |  |  |
| pm_cm_ff_125C_1v32 | at least 45 | 62.378 | ff_m40C_1v32 temp=125 vdd=1.32 |  | deg | met | schematic op-amp and CMFB |  |  |
| switch_input | at most 300 | 141.45 | ss_m40C_1v08 | 74.79 | ohm | met | schematic | 137 | ss_m40C_1v08_bcs |
| switch_input_spread | at most 150 | 110.99 | ss_m40C_1v08 | 42 | ohm | met | schematic | 106.9 | ss_m40C_1v08_bcs |
| switch_input_spread_mismatch | at most 150 | 130.52 | ss_m40C_1v08 sample 6 |  | ohm | met | schematic |  |  |
| switch_level_shift_mismatch | at most 5 | 4.3448 | ss_m40C_1v08 sample 16 |  | ns | met | schematic |  |  |
| switch_short | at most 500 | 289.64 | ss_125C_1v08 | 230.6 | ohm | met | schematic | 282.8 | ss_125C_1v08_bcs |
| switch_top | at most 500 | 356.51 | ss_m40C_1v08 | 205.4 | ohm | met | schematic | 356.5 | ss_m40C_1v08_bcs |
| switch_range | at most 200 | 157.76 | ss_m40C_1v08 | 94.94 | ohm | met | schematic | 157.8 | ss_m40C_1v08_bcs |
| switch_output_short | at most 2000 | 506.84 | ss_125C_1v08 | 402.7 | ohm | met | schematic | 496.1 | ss_125C_1v08_bcs |
| switch_x_short | at most 200000 | 5134.2 | ss_m40C_1v08 | 2462 | ohm | met | schematic | 4954 | ss_m40C_1v08_bcs |
| switch_level_shift | at most 5 | 3.8012 | ss_m40C_1v08 | 2.043 | ns | met | schematic | 3.682 | ss_m40C_1v08_bcs |
| switch_cmfb | at most 5 | 2.6439 | ss_m40C_1v08 | 1.19 | ns | met | schematic | 2.547 | ss_m40C_1v08_bcs |
| clock_nonoverlap_min | at least 0.5 | 0.78957 | ff_m40C_1v32 | 1.066 | ns | met | schematic | 0.8134 | ff_125C_1v32 |
| clock_nonoverlap_max | at most 2 | 1.6787 | ss_m40C_1v08 | 1.103 | ns | met | schematic | 1.369 | ss_m40C_1v08_bcs |
| clock_p1a_lead | at least 0.3 | 0.703 | ff_m40C_1v32 | 0.9458 | ns | met | schematic | 0.709 | ff_125C_1v32 |
| clock_p2_width | at least 46 | 47.304 | ss_m40C_1v08 | 48.26 | ns | met | schematic | 47.9 | fs_m40C_1v08 |
| clock_edges | at most 0.3 | 0.12379 | ss_125C_1v08 | 0.09169 | ns | met | schematic | 0.1199 | ss_125C_1v08_bcs |
| boost_level | at least 1.2, at most 1.5 | 1.2668 | ss_125C_1v08 | 1.329 | V | met | schematic | 1.159 | ff_125C_1v08 |
| startup_20m | at most 5 | 0.60116 | ss_m40C_1v08 | 0.4508 | us | met | extracted core | 0.6006 | sf_m40C_1v32 |
| gap_low_recovery | at most 3 | 0.30119 | ss_125C_1v08 | 0.2008 | us | met | extracted core | 0.3012 | ss_125C_1v08_bcs |
| gap_high_recovery | at most 3 | 0.35116 | ss_m40C_1v08 | 0.05078 | us | met | extracted core | 0.3512 | ss_m40C_1v08_bcs |
| noise_level_shift | at most 100 | 0.099293 | ss_125C_1v08 | 0.05799 | uVrms | met | extracted core, estimate | 0.1458 | ff_125C_1v08 |
| model_gain_error_g1 | at least -0.5, at most 0.5 | -0.059867 | ss_125C_1v08 | -0.02172 | % | met | model |  |  |
| model_gain_error_g4 | at least -0.5, at most 0.5 | -0.084054 | ss_125C_1v08 | 0.01545 | % | met | model |  |  |
| model_gain_error_g2 | at least -0.5, at most 0.5 | -0.065752 | ss_125C_1v08 | -0.008574 | % | met | model |  |  |
| pm_g1 | at least 55 | 65.363 | ff_m40C_1v32 | 66.87 | deg | met | extracted core |  |  |
| tie_distance | at most 20 | 10.52 | tt_27C_1v20 | 10.52 | um | met | drawn layout |  |  |
| wide_line_spacing | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | drawn layout |  |  |
| wiring_symmetry | at most 1 | 0.15136 | tt_27C_1v20 | 0.1514 |  | met | extracted core |  |  |
<!-- end of results -->

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice testbenches, one a row family |
| `measure/` | measurement scripts used by the benches, and the kit-rule script of the drawn core |
| `layout/` | Magic Tcl script of the core, GDS post-step, PNG script |
| `rtl/` | control logic and its Icarus benches |
| `flow/` | OpenROAD flow of ctrl and the SPICE writer of its routed netlist |
| `model/` | real-number model, its bench and its long records |
| `tests/` | tests of the measurement scripts, cases, planted faults |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `crossings/` | configuration of the crossings that CI leaves out |
| `doc/` | datasheet, design notes, design review table, plots and the scripts that make them |
