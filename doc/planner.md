# Planner

`gomsa plan specs/stage1.toml` turns the stage specification into the sampling and feedback capacitors of stage 1, the MIM array that builds them and the load that the benches put behind the stage. It writes `build/plan/stage1.json`, and `make` runs it with `--chart doc/planner_power.png` to draw the chart below. Every figure in this note comes from `make` at commit d180923, with the kit's `sky130A` under `PDK_ROOT`, unless the note names another run.

## Capacitor scaling

We recompute the power model of "A Low-Voltage Low-Power 10-Bit 200 MS/s Pipelined ADC in 90 nm CMOS" (Sec. 2.1). Eq. 1 gives the relative power of a pipeline from the sampling capacitors of the S/H and of every stage, each stage's noise referred to the input by the gain of 2 per stage ahead of it. Eq. 2 and Eq. 3 are Eq. 1 for the two configurations of its Fig. 1(b). For our 10 bits these are 8 stages of 1.5 bits and a 2-bit flash, the paper's 9-stage converter. The planner builds the capacitor list of each configuration from δ and evaluates Eq. 1 on it. It then takes a bracket around the least of 99 points from δ = 0.02 to 1 and refines it with scipy's Brent minimiser.

| configuration | stage 2 | stages 3 to 8 | optimum δ | P at the optimum | P / P(δ = 1) |
|---|---|---|---|---|---|
| 1 | δ | δ² | 0.2776 | 4.782 | 0.399 |
| 2 | 1 | δ² | 0.2985 | 5.465 | 0.455 |

Configuration 1 draws 12.5 % less power at its optimum, so the planner chooses it and stage 2 samples on 0.2776 of the stage-1 capacitors. Both curves meet at δ = 1, where every stage is equal.

![P(δ) of both configurations](planner_power.png)

## Noise and the stage capacitors

Noise sets `Cs = Cf`. Offset storage puts the OTA in unity gain during φ1, so the φ1 sample carries the OTA's noise as well as the switches'. The three terms are differential powers referred to the stage input, and the total is their root sum of squares. The target is 170 µV at 85 °C, the hottest corner of the limits file, with the MIM at the kit's low corner. That leaves 30 µV under the 200 µV `input_noise` row for what the terms leave out.

| term | formula | 85 °C, low MIM (µV) | 85 °C, nominal MIM (µV) |
|---|---|---|---|
| switches, φ1 sample | `2kT(Cs + Cf + Cp)/(Cs + Cf)^2` | 78.3 | 72.4 |
| OTA, φ1 sample | `(4/3) n kT/(Cs + Cf + Cp)` on the top plates, times `((Cs + Cf + Cp)/(2 Cf))^2` | 90.4 | 83.6 |
| OTA, φ2 hold | `6 kT/(β Ceff) (1 + 0.15)` at the output, divided by the stage gain of 2 squared | 119.7 | 112.7 |
| total | | 169.2 | 157.8 |

| quantity | low MIM | nominal MIM |
|---|---|---|
| `Cs = Cf` (pF) | 0.9354 | 1.0758 |
| `Cp` (pF, planning input) | 0.3 | 0.3 |
| `β = Cf/(Cs + Cf + Cp)` | 0.4309 | 0.4388 |
| next-stage load per side (pF) | 0.599 | 0.677 |
| `Ceff` (pF) | 1.382 | 1.531 |

`Ceff` is the next-stage load plus `Cf(1 - β)`, the OTA's output capacitance (0.15 pF) and the CMFB capacitors on each output in φ2 (0.1 pF). `n = 2` is the OTA's noise excess factor. `Cp`, `n`, the OTA output capacitance and the CMFB capacitance are planning inputs in `specs/stage1.toml`, which the sizer replaces with figures of its own devices.

The hold term keeps the plan's `6 kT/(β Ceff)`. The same single-pole model that gives the φ1 term gives `(4/3) n kT/(β Ceff)` for the OTA alone, 2.67 kT at `n = 2`. The plan's factor is 2.25 times that, which we keep as margin for the φ2 switches, the boosters and the bias until the sizer computes the term from its devices. With the OTA-only factor the same target would give about 0.78 pF (the sensitivity table below).

## MIM units

The planner reads the capacitor model of `libs.tech/combined/sky130.lib.spice`, the library that the tables and benches load. The model is `C = ca (w + dw)(l + dw)` with a mismatch of `sw_mm_cmim/sqrt((w + dw)(l + dw) mult)`. Each corner's `ca` and `dw` come from the parameter file that its library section includes (tt for nominal, ll for low, hh for high) and the section's `corner_factor`. A kit whose model has another form fails with a message instead of giving wrong figures.

| corner | `ca` (fF/µm²) | `dw` (µm) |
|---|---|---|
| nominal | 2.00 | 0.150 |
| low | 1.78 | 0.055 |
| high | 2.23 | 0.245 |

The mismatch coefficient is 0.47 %·µm. `tests/test_mim.py` holds the read figures against ngspice runs of one 8.05 µm unit at tt and at ll, within 0.2 %, and against the spread of 200 units at tt_mm with seed 7, within 20 %. In its run at d180923 the unit read 134.480 fF at tt and 116.930 fF at ll, equal to the planner's figures, and the 200 units gave σ = 0.0588 % against the planner's 0.0573 %.

Units are square. The planner takes the fewest units per capacitor, in multiples of 4 so that each quadrant of the common centroid holds one of every capacitor, whose side stays within 10 µm. It then takes the smallest side on a 0.05 µm step that meets the noise target and the 0.1 % `gain_error` row. The result is 8 units of 8.05 µm per capacitor, 134.48 fF each and 1.0758 pF in all. Four units would need a side above 10 µm.

The 3σ interstage gain error from unit mismatch is 0.031 %, against the 0.1 % row. A side's gain `1 + Cs/Cf` moves by `σ/√2`, with `σ` the relative error of one capacitor, and the differential gain averages both sides. So noise, not matching, sets the size, as the plan expected.

The `caparray` cell now takes its unit size and count from the plan. It holds 32 units in a 4 × 8 core with a ring of 28 dummy units, 8,878 µm² in all, and passes drc, lvs and pex in `signoff run signoff/mdac.toml` at d180923. Its schematic writes each unit as its own instance, so that each draws its own mismatch (design review, R2.3).

## Next-stage load

The benches load the stage with a switched copy of the next stage's sampling network, precharged to the opposite extreme (design review, finding 10). The plan gives it per side:

| part | value |
|---|---|
| δ (configuration 1) | 0.2776 |
| next-stage `Cs`, `Cf` | 0.2986 pF each |
| comparator inputs | 2 × 15 fF |
| wiring | 50 fF |
| load | 0.677 pF |

## Later stages

`gomsa plan specs/stage2.toml` plans stage 2 of the same converter, and `make` runs it beside stage 1 without a chart. The specification of a later stage names the stage-1 specification as `first_stage`, and its `[converter]` section must equal that one. The planner plans stage 1 from it exactly as above and takes the chosen configuration, δ and the nominal stage-1 `Cs`.

The capacitors of stage k follow from the list of Eq. 1 for the chosen configuration, the S/H and then stages 1 to 8. Stage k aims at its entry over stage 1's entry times stage 1's `Cs`, and its next stage is scaled by the next entry over its own. In configuration 1 stage 2 aims at δ·`Cs1`, and stage 3 samples on δ² of stage 1, which is δ of stage 2. The last 1.5-bit stage has no entry after it, so the planner refuses to plan it.

The array is the fewest units per capacitor whose side stays within 10 µm, and then the smallest side on the 0.05 µm step, whose nominal capacitance reaches the target. Scaling, not noise, sets a later stage. The three noise terms are then computed with the stage's own planning inputs, at the hottest corner of its own limits file and its own MIM corner, and referred to its own input. The total must stay within its own noise target, and the gain error within its own `gain_error` row, or the plan fails with the figures.

Stage 2 is judged by `specs/stage2.limits.toml`. It is the project's own file, not a locked copy, with the rows of stage 1 written for the 9-bit back end that stage 2 and the stages after it resolve. The noise target of 340 µV keeps the same share of its 400 µV row as stage 1's 170 µV of 200 µV. Its `Cp` is 0.15 pF, because the input pair shrinks with the capacitors. The other planning inputs are stage 1's.

The figures below come from `gomsa plan specs/stage2.toml` at commit 0c8faa5. The `build/plan/stage2.json` that `make` writes at 1a296e4 holds the same figures.

| quantity | value |
|---|---|
| target, δ × 1.0758 pF | 0.2986 pF |
| `Cs = Cf`, nominal | 0.3026 pF |
| array | 4 units of 6.0 µm per capacitor, 75.65 fF each |
| `Cs = Cf` at the low MIM corner | 0.2610 pF |
| 3σ gain error from unit mismatch | 0.058 %, row 0.2 % |
| next-stage scale | 0.2776 |
| stage-3 `Cs`, `Cf` | 0.0840 pF each |
| next-stage load per side, nominal | 0.248 pF |

| term at 85 °C | low MIM (µV) | nominal MIM (µV) |
|---|---|---|
| switches, φ1 sample | 156.2 | 142.8 |
| OTA, φ1 sample | 180.3 | 164.9 |
| OTA, φ2 hold | 186.0 | 177.0 |
| total | 302.5 | 280.9 |

At the low MIM corner `β` is 0.3884 and `Ceff` is 0.635 pF. Four units of 6 µm leave 37.5 µV under the target. Referred to the converter input through stage 1's gain of 2, stage 2's total is 151 µV.

## Sensitivity

`make plan-study` (`studies/planner/run.py`, run at d180923) repeats the choice over the planning inputs that the sizer will replace. Each cell gives the nominal `Cs = Cf` in pF, the array (units × side in µm) and the total noise at 85 °C and the low MIM corner, with the plan's hold factor of 6 kT.

| `Cp` (pF) | n = 1.5 | n = 2 | n = 2.5 | n = 3 |
|---|---|---|---|---|
| 0.2 | 0.949 (8 × 7.55), 169.9 | 1.024 (8 × 7.85), 169.9 | 1.102 (8 × 8.15), 169.6 | 1.183 (8 × 8.45), 169.1 |
| 0.3 | 0.999 (8 × 7.75), 169.3 | 1.076 (8 × 8.05), 169.2 | 1.142 (8 × 8.3), 169.9 | 1.225 (8 × 8.6), 169.3 |
| 0.4 | 1.037 (8 × 7.9), 169.4 | 1.116 (8 × 8.2), 169.3 | 1.183 (8 × 8.45), 169.9 | 1.267 (8 × 8.75), 169.2 |
| 0.5 | 1.076 (8 × 8.05), 169.3 | 1.156 (8 × 8.35), 169.1 | 1.225 (8 × 8.6), 169.7 | 1.296 (8 × 8.85), 169.9 |

Each 0.1 pF of `Cp` costs about 0.04 pF per capacitor, and each 0.5 of `n` about 0.07 pF. With the OTA-only hold factor of 2.67 kT the choice falls to 0.67 pF to 1.01 pF over the same grid, and at `Cp = 0.3 pF` and `n = 2` to 0.784 pF (4 units of 9.75 µm).

## Checks

The tests hold each figure of the planner against a second calculation:

- Eq. 2 and Eq. 3 written in sympy as printed in the paper, apart from the product code, match both curves at 50 values of δ within 1e-9, and the real root of each derivative matches its optimum δ within 1e-4 (`tests/test_planner.py`).
- kT/C at 1 pF and 358.15 K within 0.1 %, and each of the three terms at `Cs = Cf = 1 pF`, `Cp = 0.3 pF`, `n = 2` within 1 % of the hand figures 75.4 µV, 87.1 µV and 114.5 µV.
- A noise target just met keeps the array, one just missed takes the next side. The same holds for the gain-error row.
- A specification with a missing field, a negative capacitance, an unknown key or a noise target above the row fails with a message that names it (`tests/test_spec.py`), and so does a garbled kit model (`tests/test_mim.py`).
- Stage 2's `Cs` reaches δ·`Cs1` while one step less on the side falls short, its next-stage scale and load match the hand figures, and a noise target just below its noise fails (`tests/test_planner.py`).
- A later stage whose first stage is missing, is not stage 1 or has another `[converter]` fails, and so does a clock whose edges are out of order or past the period (`tests/test_spec.py`).

What the planner leaves out: the φ2 noise of the switches and of the next stage's own sample, which belong to the margin under the row and to the next stage, and any capacitance of the wiring to the summing node beyond `Cp`. The `mdac_noise` bench will judge the row on the extracted netlist.
