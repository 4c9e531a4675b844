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
stage bench simulates their extractions. layout/pgsh.tcl places them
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
where one was run, and what was simulated. "Extracted stage" means the
whole stage with the core, the sampler, clkgen and bias from their drawn
layouts (capacitance extraction) and ctrl as its routed kit cells,
"extracted core" a bench of the drawn op-amp
and CMFB with the hold network around them, "schematic switch cells" the
switch bench on the sampler's schematic cells, and "model" the real-number model with its parameters from
block simulations at the same corner. The datasheet (`doc/datasheet.rst`) has
the same rows with their least figures, the further figures and the plots.
Rows that stay open are in `signoff/pending` with their figures. The last two
columns give the worst figure over the nine crossings that the locked
corners leave out, from `make crossings` on commit a33f910 (the circuit of
that CI run, every block extracted); a blank crossing cell means that no
crossing figure was taken for that row. The design notes hold the whole
crossing table. The rows of
the drawn blocks' and the macro's own configurations follow those of the
stage, each named with its configuration.

<!-- results: generated by doc/results.py -->
From the .ci/run of commit 18aab16 on a clean clone, which ended with SIGNOFF PASS on every configuration, and make crossings on commit a33f910 (the same circuit).

| Row | Limit | Worst | Where | Typical | Unit | Status | Source | Worst at a crossing | Crossing |
|---|---|---|---|---|---|---|---|---|---|
| settle_g4 | at most 0.1 | 0.033846 | ss_125C_1v08 | 0.001689 | % | met | extracted stage | 0.007751 | ss_125C_1v08_bcs |
| gain_error_g1 | at least -0.5, at most 0.5 | -0.055739 | ss_125C_1v08 | -0.02093 | % | met | extracted stage | -0.07838 | ff_125C_1v08 |
| gain_error_g4 | at least -0.5, at most 0.5 | -0.11362 | ss_125C_1v08 | -0.005512 | % | met | extracted stage | -0.1532 | ff_125C_1v08 |
| gain_error_g1_mismatch | at least -0.5, at most 0.5 | 0.10065 | tt_27C_1v20 sample 1 |  | % | met | extracted stage |  |  |
| gain_error_g4_mismatch | at least -0.5, at most 0.5 | 0.13909 | tt_27C_1v20 sample 1 |  | % | met | extracted stage |  |  |
| sfdr_g1 | at least 62 | 79.162 | ss_125C_1v08 | 82.2 | dB | met | extracted stage | 78.16 | fs_m40C_1v08 |
| pm_g1 | at least 55 | 65.842 | ff_m40C_1v32 | 67.26 | deg | met | extracted core | 61.99 | ff_125C_1v32 |
| noise_g4 | at most 250 | 190.91 | ss_125C_1v08 | 170.5 | uVrms | met | extracted stage, estimate | 198.8 | ff_125C_1v08 |
| power_tt | at most 6 | 1.4421 | tt_27C_1v20 | 1.442 | mW | met | extracted stage |  |  |
| function_tt | at most 2 | 0.0075328 | tt_27C_1v20 | 0.007533 | % | met | extracted stage |  |  |
| function | at most 2 | 0.055399 | ss_125C_1v08 | 0.007533 | % | met | extracted stage | 0.07051 | ss_125C_1v08_bcs |
| pm_cm | at least 45 | 66.167 | ff_m40C_1v32 | 69.58 | deg | met | schematic op-amp and CMFB | 62.67 | ff_125C_1v08 |
| startup | at most 5 | 1.2005 | ff_m40C_1v32 | 0.8008 | us | met | extracted stage | 1.101 | sf_m40C_1v32 |
| model_agreement | at most 2 | 0.12439 | ss_125C_1v08 | 0.09813 | mV | met | model |  |  |
| logic_bench | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | RTL in Icarus |  |  |
| logic_reset | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | RTL in Icarus |  |  |
| flow_setup | at least 0 | 4.1453 | tt_27C_1v20 | 4.145 | ns | met | routed netlist |  |  |
| flow_hold | at least 0 | 0.0742 | tt_27C_1v20 | 0.0742 | ns | met | routed netlist |  |  |
| flow_route | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | routed netlist |  |  |
| offset_g1 | reported | 3.4209 | tt_27C_1v20, sigma of 16 samples |  | mV | stretch, measured | extracted stage |  |  |
| offset_g4 | reported | 8.7696 | tt_27C_1v20, sigma of 16 samples |  | mV | stretch, measured | extracted stage |  |  |
| sfdr_g1_stretch | at least 68 | 79.162 | ss_125C_1v08 | 82.2 | dB | stretch, met | extracted stage | 78.16 | fs_m40C_1v08 |
| settle_g1_20m | at most 0.1 | 0.84026 | ss_m40C_1v08 | 0.08811 | % | stretch, missed | extracted stage | 0.3824 | sf_m40C_1v08 |
| refreshed_start | at least -0.2, at most 0.2 | 0.017 | ss_125C_1v08 | -0.0002 | mV | met | extracted stage | 0.0041 | ff_125C_1v08 |
| device_stress | at most 1.6 | 1.5825 | ff_m40C_1v32 | 1.461 | V | met | extracted stage | 1.648 | ss_m40C_1v32 |
| openloop_ends | at least 70 | 71.828 | ss_125C_1v08 | 78.4 | dB | met | extracted core | 71.76 | ff_125C_1v08 |
| gain_error_g2 | at least -0.5, at most 0.5 | -0.078067 | ss_125C_1v08 | -0.02249 | % | met | extracted stage | -0.1103 | ff_125C_1v08 |
| settle_g2 | at most 0.1 | 0.0092444 | ss_m40C_1v08 | 0.0004926 | % | met | extracted stage | 0.004452 | ss_125C_1v08_bcs |
| gain_error_g2_mismatch | at least -0.5, at most 0.5 | 0.11201 | tt_27C_1v20 sample 1 |  | % | met | extracted stage |  |  |
| offset_g2 | reported | 5.1876 | tt_27C_1v20, sigma of 16 samples |  | mV | stretch, measured | extracted stage |  |  |
| gain_error_g1_ff_125C_1v08_mismatch | at least -0.5, at most 0.5 | -0.11952 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 sample 9 |  | % | met | extracted stage |  |  |
| gain_error_g2_ff_125C_1v08_mismatch | at least -0.5, at most 0.5 | -0.1778 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 sample 14 |  | % | met | extracted stage |  |  |
| gain_error_g4_ff_125C_1v08_mismatch | at least -0.5, at most 0.5 | -0.21265 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 sample 14 |  | % | met | extracted stage |  |  |
| gain_error_g2_ff_125C_1v08 | at least -0.5, at most 0.5 | -0.11027 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 |  | % | met | extracted stage |  |  |
| gain_error_g2_ff_125C_1v32 | at least -0.5, at most 0.5 | -0.053047 | ff_m40C_1v32 temp=125 vdd=1.32 vddd=1.32 |  | % | met | extracted stage |  |  |
| gain_error_g1_ff_125C_1v08 | at least -0.5, at most 0.5 | -0.078379 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 |  | % | met | extracted stage |  |  |
| gain_error_g1_ff_125C_1v32 | at least -0.5, at most 0.5 | -0.042695 | ff_m40C_1v32 temp=125 vdd=1.32 vddd=1.32 |  | % | met | extracted stage |  |  |
| gain_error_g4_ff_125C_1v08 | at least -0.5, at most 0.5 | -0.1532 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 |  | % | met | extracted stage |  |  |
| gain_error_g4_ff_125C_1v32 | at least -0.5, at most 0.5 | -0.054524 | ff_m40C_1v32 temp=125 vdd=1.32 vddd=1.32 |  | % | met | extracted stage |  |  |
| pm_g1_ff_125C_1v08 | at least 55 | 62.33 | ff_m40C_1v32 temp=125 vdd=1.08 |  | deg | met | extracted core |  |  |
| pm_g1_ff_125C_1v32 | at least 55 | 61.986 | ff_m40C_1v32 temp=125 vdd=1.32 |  | deg | met | extracted core |  |  |
| pm_cm_ff_125C_1v08 | at least 45 | 62.674 | ff_m40C_1v32 temp=125 vdd=1.08 |  | deg | met | schematic op-amp and CMFB |  |  |
| pm_cm_ff_125C_1v32 | at least 45 | 63.008 | ff_m40C_1v32 temp=125 vdd=1.32 |  | deg | met | schematic op-amp and CMFB |  |  |
| switch_input | at most 300 | 141.45 | ss_m40C_1v08 | 74.79 | ohm | met | schematic switch cells | 137.1 | ss_m40C_1v08_bcs |
| switch_input_spread | at most 150 | 110.99 | ss_m40C_1v08 | 42 | ohm | met | schematic switch cells | 106.9 | ss_m40C_1v08_bcs |
| switch_input_spread_mismatch | at most 150 | 126.82 | ss_m40C_1v08 sample 13 |  | ohm | met | schematic switch cells |  |  |
| switch_level_shift_mismatch | at most 5 | 4.443 | ss_m40C_1v08 sample 13 |  | ns | met | schematic switch cells |  |  |
| switch_short | at most 500 | 289.59 | ss_125C_1v08 | 230.6 | ohm | met | schematic switch cells | 282.8 | ss_125C_1v08_bcs |
| switch_top | at most 500 | 356.51 | ss_m40C_1v08 | 205.4 | ohm | met | schematic switch cells | 356.5 | ss_m40C_1v08_bcs |
| switch_range | at most 200 | 157.76 | ss_m40C_1v08 | 94.94 | ohm | met | schematic switch cells | 157.8 | ss_m40C_1v08_bcs |
| switch_output_short | at most 2000 | 506.77 | ss_125C_1v08 | 402.7 | ohm | met | schematic switch cells | 496.1 | ss_125C_1v08_bcs |
| switch_x_short | at most 200000 | 5134.2 | ss_m40C_1v08 | 2462 | ohm | met | schematic switch cells | 4955 | ss_m40C_1v08_bcs |
| switch_level_shift | at most 5 | 3.8012 | ss_m40C_1v08 | 2.043 | ns | met | schematic switch cells | 3.683 | ss_m40C_1v08_bcs |
| switch_cmfb | at most 5 | 2.6439 | ss_m40C_1v08 | 1.19 | ns | met | schematic switch cells | 2.548 | ss_m40C_1v08_bcs |
| clock_nonoverlap_min | at least 0.5 | 0.74896 | ff_m40C_1v32 | 1.025 | ns | met | extracted clkgen and bias | 0.7643 | ff_125C_1v32 |
| clock_nonoverlap_max | at most 2 | 1.593 | ss_m40C_1v08 | 1.039 | ns | met | extracted clkgen and bias | 1.361 | ss_m40C_1v08_bcs |
| clock_p1a_lead | at least 0.3 | 0.674 | ff_m40C_1v32 | 0.918 | ns | met | extracted clkgen and bias | 0.6796 | ff_125C_1v32 |
| clock_p2_width | at least 46 | 47.421 | ss_m40C_1v08 | 48.35 | ns | met | extracted clkgen and bias | 47.91 | ss_m40C_1v08_bcs |
| clock_edges | at most 0.3 | 0.14708 | ss_125C_1v08 | 0.1067 | ns | met | extracted clkgen and bias | 0.1419 | ss_125C_1v08_bcs |
| boost_level | at least 1.2, at most 1.5 | 1.2668 | ss_125C_1v08 | 1.329 | V | met | extracted clkgen and bias | 1.159 | ff_125C_1v08 |
| startup_20m | at most 5 | 0.70118 | ss_m40C_1v08 | 0.4508 | us | met | extracted stage | 0.6006 | sf_m40C_1v32 |
| gap_low_recovery | at most 3 | 0.30121 | ss_125C_1v08 | 0.2008 | us | met | extracted stage | 0.3012 | ss_125C_1v08_bcs |
| gap_high_recovery | at most 3 | 0.35118 | ss_m40C_1v08 | 0.0508 | us | met | extracted stage | 0.3512 | ss_m40C_1v08_bcs |
| noise_level_shift | at most 100 | 0.099288 | ss_125C_1v08 | 0.05801 | uVrms | met | extracted stage, estimate | 0.1458 | ff_125C_1v08 |
| model_gain_error_g1 | at least -0.5, at most 0.5 | -0.056754 | ss_125C_1v08 | -0.0166 | % | met | model |  |  |
| model_gain_error_g4 | at least -0.5, at most 0.5 | -0.092991 | ss_125C_1v08 | 0.01182 | % | met | model |  |  |
| model_gain_error_g2 | at least -0.5, at most 0.5 | -0.071305 | ss_125C_1v08 | -0.01243 | % | met | model |  |  |
| pm_g1 | at least 55 | 65.302 | ff_m40C_1v32 | 66.82 | deg | met | extracted core |  |  |
| tie_distance | at most 20 | 10.52 | tt_27C_1v20 | 10.52 | um | met | drawn layout |  |  |
| wide_line_spacing | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | drawn layout |  |  |
| wiring_symmetry | at most 1 | 0.15136 | tt_27C_1v20 | 0.1514 |  | met | extracted core |  |  |
| ratio_g4 (sampler) | at least -0.05, at most 0.05 | 0.0012525 | tt_27C_1v20 | 0.001252 | % | met | extracted sampler |  |  |
| ratio_g2 (sampler) | at least -0.05, at most 0.05 | -0.0009445 | tt_27C_1v20 | -0.0009445 | % | met | extracted sampler |  |  |
| ratio_g1 (sampler) | at least -0.05, at most 0.05 | 0.0066263 | tt_27C_1v20 | 0.006626 | % | met | extracted sampler |  |  |
| vg_out_coupling (sampler) | at most 0.12 | 0.0168 | tt_27C_1v20 | 0.0168 | fF | met | extracted sampler |  |  |
| tie_distance (sampler) | at most 20 | 9.42 | tt_27C_1v20 | 9.42 | um | met | drawn layout |  |  |
| wide_line_spacing (sampler) | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | drawn layout |  |  |
| wiring_symmetry (sampler) | at most 1 | 0.05211 | tt_27C_1v20 | 0.05211 |  | met | extracted sampler |  |  |
| nonoverlap_min (clkgen) | at least 0.5 | 0.63 | ff_m40C_1v32 |  | ns | met | extracted clkgen |  |  |
| boost_level (clkgen) | at least 1.2, at most 1.5 | 1.2668 | ss_125C_1v08 |  | V | met | extracted clkgen |  |  |
| tie_distance (clkgen) | at most 20 | 12.22 | tt_27C_1v20 | 12.22 | um | met | drawn layout |  |  |
| wide_line_spacing (clkgen) | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | drawn layout |  |  |
| wiring_symmetry (clkgen) | at most 1 | 0.98686 | tt_27C_1v20 | 0.9869 |  | met | extracted clkgen |  |  |
| levels_drawn (bias) | at most 2 | 0.564 | ff_m40C_1v32 | 0.43 | mV | met | extracted bias |  |  |
| tie_distance (bias) | at most 20 | 7.02 | tt_27C_1v20 | 7.02 | um | met | drawn layout |  |  |
| wide_line_spacing (bias) | at most 0 | 0 | tt_27C_1v20 | 0 |  | met | drawn layout |  |  |
| gain_error_g4 (macro) | at least -0.5, at most 0.5 | -0.17867 | ss_125C_1v08 |  | % | met | extracted macro |  |  |
| gain_error_g4_ff_125C_1v08 (macro) | at least -0.5, at most 0.5 | -0.22169 | ff_m40C_1v32 temp=125 vdd=1.08 vddd=1.08 |  | % | met | extracted macro |  |  |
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
