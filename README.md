# pgsh

pgsh is a fully differential switched-capacitor sample-and-hold with a gain of
1 or 4, for the phase-current ADC of a motor-drive chip on IHP SG13G2. It
samples at 10 MS/s and hands a held differential output to the next ADC stage,
which loads each output with 2 pF. A PMOS-input folded-cascode op-amp drives a
class-AB output whose PMOS gate is fed through a switched-capacitor level shift
refreshed every phase, so slew current comes without quiescent current.
Common-mode feedback is switched-capacitor too. Every device is an sg13_lv
transistor, a cap_cmim or an rppd resistor of the kit.

```
            +-----------+  P1 P1A P2, complements, boosted P1H P2H
  CLK ----->|  clkgen   |-------------------------+
            +-----------+                         |
            +-----------+  biases, VCMI, VCMO     |
  IBIAS --->|   bias    |--------------+          |
            +-----------+              |          |
            +-----------+   VGP, VGN   v          v
  INP ----->|  sampler  |<-------->+--------------------+----> OUTP --- 2 pF
  INN ----->| TG, Cs, Cf|          | core: opamp + cmfb |----> OUTN --- 2 pF
  RANGE --->| range sw. |<---------+--------------------+
            +-----------+   OUTP, OUTN (Cf returns)
```

During P1 (CLK high) the input TGs track the input onto the bottom plates of
Cs while the op-amp is reset. P1A falls first and fixes the charge on the
virtual grounds, which is the sampling instant. During P2 the bottom plates are
shorted and the charge moves onto Cf, so the output settles to Cs/Cf times the
sample and is valid at the rising edge of CLK. RANGE high selects gain 1.

## Getting started

```
make typical   # the whole stage at tt_27C_1v20, both ranges, with its figures
make test      # installs numpy and pytest, then runs the measurement tests
```

`make signoff` runs the whole sign-off (`signoff run signoff/pgsh.toml`), and
`make bench-NAME` one bench at typical. `.ci/run` is what CI runs: the tests,
then `signoff run` on every configuration in `signoff/`, then the pending list.

The project needs ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Python 3
with numpy, and the sign-off command `signoff`. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stay open in `signoff/pending` the
verdict is `SIGNOFF OPEN`. The measurement scripts use numpy alone, because
none of them needs scipy.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | op-amp, CMFB, bias and sampler |
| VDDD | supply | equal to VDDA | clock generator |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | common mode VDDA/2, 1.2 Vpp (gain 1) or 0.3 Vpp (gain 4) differential | input |
| OUTP, OUTN | output | common mode VDDA/2, 1.2 Vpp differential | held output, valid at the rising CLK edge |
| CLK | input | CMOS on VDDD, 10 MS/s | sample clock |
| RANGE | input | CMOS on VDDD | 1 selects gain 1, 0 gain 4 |
| IBIAS | input | 10 uA into the pin | reference current |

## Results

Every figure below is the worst over the four corners (tt_27C_1v20,
ss_125C_1v08, ss_m40C_1v08, ff_m40C_1v32) from the `signoff run
signoff/pgsh.toml` of one `.ci/run` on a clean clone, simulated on the
schematic with estimated wire and plate loads. No
figure comes from a layout or from the model yet, because neither exists.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Settling error, gain 4, 10 MS/s (settle_g4) | at most 0.1% | 0.015% | ss_125C_1v08 | schematic |
| Gain error, gain 1 (gain_error_g1) | within 0.5% | -0.15% | ss_125C_1v08 | schematic |
| Gain error, gain 4 (gain_error_g4) | within 0.5% | -0.40% | ss_125C_1v08 | schematic |
| Gain error, gain 1, 16 mismatch samples | within 0.5% | -0.19% | tt_27C_1v20 | schematic |
| Gain error, gain 4, 16 mismatch samples | within 0.5% | -0.44% | tt_27C_1v20 | schematic |
| SFDR, gain 1 (sfdr_g1) | at least 62 dB | 77.5 dB | ff_m40C_1v32 | schematic |
| Phase margin, gain 1 (pm_g1) | at least 55 deg | 71.8 deg | ff_m40C_1v32 | schematic |
| Input-referred noise, gain 4 (noise_g4) | at most 250 uVrms | 202 uVrms | ss_125C_1v08 | schematic, .noise plus kT/C estimate |
| Power at tt (power_tt) | at most 6 mW | 1.92 mW | tt_27C_1v20 | schematic |
| Whole stage, worst sample error (function) | at most 2% | 0.18% | ss_125C_1v08 | schematic |
| Common-mode phase margin (pm_cm) | at least 45 deg | 53.3 deg | ff_m40C_1v32 | schematic |
| Start-up time (startup) | at most 5 us | 1.3 us | ff_m40C_1v32 | schematic |
| Start-up time at 20 MS/s (own row startup_20m) | at most 5 us | 0.95 us | ss_m40C_1v08 | schematic |
| Recovery after CLK held low / high for 5 us (own rows) | at most 3 us | 0.70 us / 0.55 us (7 / 6 cycles) | ss_m40C_1v08 | schematic |
| Output offset, one sigma (offset_g1, offset_g4) | reported | 8.1 mV, 16.1 mV | tt_27C_1v20 | schematic |
| SFDR stretch (sfdr_g1_stretch) | at least 68 dB | 77.5 dB | ff_m40C_1v32 | schematic |
| Settling, gain 1, 20 MS/s, stretch (settle_g1_20m) | at most 0.1% | 0.40%, missed | ss_m40C_1v08 | schematic |

The op-amp's open-loop gain at the swing ends (own row openloop_ends) is
61.5 dB at ss_125C_1v08 against 68 dB, and stays open in `signoff/pending`.
The model, the control logic and the drawn core are not built yet, so their
rows have no figure. `doc/design_notes.rst` gives the block figures and the
design history, and `doc/design_review.rst` the review table.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice testbenches, one a row family |
| `measure/` | measurement scripts used by the benches |
| `tests/` | tests of the measurement scripts, cases, planted faults |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design notes and the design review table |
| `tools/` | plain ngspice runs at the crossings outside CI |
