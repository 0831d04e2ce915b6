# Offset storage and input pair offset at ss

The MDAC samples on `Cs` and `Cf` with their top plates at `VCM` during φ1 and keeps the OTA outputs shorted in that phase. Sign-off runs the Monte Carlo rows at the typical corners only. A second review of the plan raised one case about each, and since the block is not built yet, we ran the shortest simulation that shows each case. Both decks are study decks. Neither is a bench, and sign-off does not run them.

## Running

From the checkout root:

    python3 studies/review2/run.py

The runner uses only the Python standard library. It runs one ngspice deck for case 1 and five Monte Carlo runs for case 2, each in its own folder under `build/studies/review2/`, at most two at a time and with one thread each. It prints the tables below, and the whole run takes about 30 s on two cores.

| file | contents |
|---|---|
| `studies/review2/offset_storage.sp` | behavioural flip-around MDAC in both φ1 variants, ideal elements |
| `studies/review2/pair_offset.sp` | 200 input pairs solved in one operating point |
| `studies/review2/run.py` | writes `setup.spice` and `.spiceinit` per run, runs ngspice, prints the figures |

## Case 1: offset storage in φ1

In the plan's φ1 the OTA has no feedback and its inputs sit at `VCM` through the top-plate switches, so `Cs` and `Cf` never store the OTA offset. In φ2 the offset then reaches the output as Vos/β, with β = Cf/(Cs + Cf + Cp) = 0.40. The proposed change closes the OTA in unity gain during φ1, with the top plates on the OTA inputs, so the capacitors store the offset and φ2 cancels it.

`offset_storage.sp` simulates both variants side by side from the same sources:

- Switches are `sw` elements with Ron = 10 Ω, Roff = 1 TΩ and no charge injection.
- The OTA is a VCVS pair with a differential gain of 1e4 and 10 MΩ in series with each output. With the 0.58 pF load per side this gives a single pole, and the loop settles to far below 0.01 LSB in φ2. The offset is a source in series with the + input.
- `Cs = Cf = 0.5 pF` and `Cp = 0.24 pF` on each side.
- The phases follow the plan (`PHI1E` falls at 46 ns, `PHI1` at 47 ns, `PHI2` is high from 49 ns to 97 ns, edges of 0.5 ns), with `PHI1` high at the start. One period is simulated with D = 0 and read at 96.5 ns.
- In the plain variant `PHI1E` ties the top plates to `VCM` and `PHI1` shorts the outputs. In the stored variant `PHI1E` ties each output to the summing node of its own side, which is the OTA input of opposite sign, and there is no output short.

The differential input was set to -0.25, -0.1, 0, 0.1 and 0.25 V (the range of D = 0) at each Vos. The error is |Vout - 2 Vin|/2 in LSB of 1.953 mV, with Vout and Vin differential.

| Vos | plain, Vin = 0 (LSB) | plain, worst (LSB) | stored, Vin = 0 (LSB) | stored, worst (LSB) |
|---|---|---|---|---|
| 0 | 0.000 | 0.032 | 0.000 | 0.032 |
| 1.5 mV | 0.952 | 0.984 | 0.000 | 0.032 |
| 6 mV | 3.808 | 3.840 | 0.001 | 0.032 |

What the figures show:

- The plain φ1 adds Vos/(2β) at the stage input, 0.95 LSB for 1.5 mV and 3.8 LSB for 6 mV, as the hand numbers said. The 0.032 LSB in every worst column is the finite gain at 0.5 V of output.
- The stored variant removes the offset to within Vos/A.
- With the plain φ1 the row allows 0.79 mV of offset on its own, while the budget already spends the whole 0.5 LSB on finite gain (0.16 LSB) and settling (0.34 LSB). At the sizer's σ target of 1.5 mV, |Vos| exceeds 0.79 mV in about 60 % of samples, so the residue_error row as defined would fail on most parts.
- Sign-off does not see this, because the residue bench runs at the corners without mismatch and only the systematic offset reaches it.
- The offset term is the same for D = -1, 0 and +1, because the φ2 network does not depend on D. It shifts the whole stage characteristic, which the converter sees as an input offset that uses part of the ±Vref/4 redundancy, and it adds no nonlinearity. The row as written counts it, so the choice between the circuit change and a narrower row definition belongs to the specification.

The stored variant has costs that ideal elements cannot show, and none of them was simulated:

- The OTA noise in unity gain is sampled onto `Cs + Cf` when `PHI1E` opens. The 111 µV of sampled noise in the budget does not hold this term.
- The OTA must settle in unity gain in φ1 while it drives `Cs + Cf + Cp` and the load, in the same phase in which the switched-capacitor CMFB refreshes.
- From 46 ns to 49 ns the OTA is open loop. The charge that the unity-gain switches inject at 46 ns is amplified open loop in that gap, and the output must recover at the start of φ2.
- The sampled charge is still set by a switch on the summing node (now the unity-gain switch) that opens before the bottom-plate switches, so the bottom-plate sampling scheme is kept. The OTA input common mode in φ1 equals `VCM`, which the NMOS input pair accepts.

Not run for case 1: real switches and their charge injection, D = ±1, the real OTA, noise, and more than one period.

## Case 2: input pair offset at ss and 85 °C

The offset budget is set at ss and 85 °C, while sign-off runs the offset Monte Carlo at the typical corners. The case supposes that σ may be 10 % higher at ss.

### Mismatch in the kit's library

`libs.tech/combined/sky130.lib.spice` has a mismatch section for each corner (`tt_mm`, `ss_mm`, `ff_mm` and the others). Each sets `MC_MM_SWITCH=1`, `MC_PR_SWITCH=0` and `mismatch_factor=1`, and includes the same model files as the plain corner. We used `tt_mm`, `ss_mm` and `ff_mm`. For `sky130_fd_pr__nfet_g5v0d10v5` the mismatch is one term of `delvto` in `continuous/models_fet.spice`:

    sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)

`continuous/models_global.spice` sets `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-3`. The term has no corner factor and no temperature factor.

### Bench

`pair_offset.sp` holds 200 pairs in 20 banks of 10. Every device instance draws its own `AGAUSS`, so one operating point gives 200 samples and one library load per corner. Each pair has:

- two devices of W = 20 µm, L = 5 µm and m = 1 (100 µm² each), with the body on VSS
- an ideal 90 µA tail, drains held at 2.5 V by sources (a 3.0 V supply less the folding current source) and a gate common mode of 1.5 V
- a loop that moves the differential gate voltage until the two drain currents agree (100 MΩ on the current difference), so the loop voltage is the input-referred offset

The seed is `.option seed` in each run's `setup.spice`. On this ngspice (45), `set rndseed` in `.spiceinit` did not repeat the draws from one run to the next, so it is not used.

| run | section | T (°C) | seed | W/L/m (µm) | VGS (V) | mean (mV) | σ (mV) |
|---|---|---|---|---|---|---|---|
| tt_27 | tt_mm | 27 | 4711 | 20/5/1 | 1.332 | 0.058 | 1.171 |
| ss_85 | ss_mm | 85 | 4711 | 20/5/1 | 1.347 | 0.059 | 1.189 |
| ff_m40 | ff_mm | -40 | 4711 | 20/5/1 | 1.317 | 0.057 | 1.155 |
| ss_85_seed2 | ss_mm | 85 | 815 | 20/5/1 | 1.347 | -0.080 | 1.190 |
| tt_27_m2 | tt_mm | 27 | 4711 | 10/5/2 | 1.332 | 0.082 | 1.657 |

A σ from 200 samples spreads by 5.0 % (1 s.d.). The spread of each ratio below comes from 2000 bootstrap draws with a fixed seed, which resample both runs with the same indices when they share a seed.

| ratio of σ | value | spread (1 s.d.) | draws |
|---|---|---|---|
| ss_85 / tt_27 | 1.015 | below 0.0001 | same seed |
| ff_m40 / tt_27 | 0.986 | below 0.0001 | same seed |
| ss_85_seed2 / tt_27 | 1.015 | 0.073 | independent |
| tt_27_m2 / tt_27 | 1.414 | below 0.0001 | same seed |

What the figures show:

- At tt the pair gives σ = 1.17 mV, close to the plan's 1.2 mV (8.2 mV·µm over 10 µm, times √2).
- With the same seed every pair draws the same threshold shifts at every corner, and the corners differ only through the model. The per-pair offsets at ss and tt differ by 62 µV at most, and the ratio is 1.015 with no sampling spread. The 1.5 % comes from the model's response at the other bias point (VGS moves by 15 mV) and not from the mismatch term.
- The kit cannot show a 10 % rise at ss, because its mismatch term has no corner or temperature factor. In simulation the Monte Carlo row at tt judges the same offset as a row at ss would, within 2 %. Any margin for a silicon effect outside the model has to go into the budget as a number.
- With independent seeds the ratio spreads by 7.3 %, which is the √2 × 5 % expected. Two runs of 200 independent samples each could not resolve a 10 % change (1.4 s.d.), whereas a shared seed resolves it easily.
- Instance `m` does not reach the model's `mult`. At W = 10 µm, L = 5 µm and m = 2 (again 100 µm² per device) σ is exactly √2 higher, because both copies share one draw that is scaled by the area of a single copy. A device drawn as m segments and simulated with `m` therefore reads √m too high in Monte Carlo, unless `mult` is set as well or the segments are separate instances. The suggested 10 µm made as m = 2 of 5 µm at L = 5 µm would have been 50 µm² per device, so the m = 2 run uses 10 µm per copy.
- At 45 µA a 20/5 µm device runs at VGS = 1.33 V, deep in strong inversion, and leaves 0.17 V at the tail node. The sized pair will be shorter and wider for gm/ID near 12. The kit's σ depends on the area alone, so these σ figures carry over to any 100 µm² pair.

Not run for case 2: the process Monte Carlo (the `mc` section with `MC_PR_SWITCH=1`), the 3.6 V corners, the other devices of the OTA (sources, sinks, boosters), and m = 2 with `mult=2` set on the instance.
