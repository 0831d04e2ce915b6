# Sizer

`gomsa size specs/stage1.toml` sizes the whole `ota` cell by the gm/ID method and writes `build/sizing/stage1.json`, with the sizes, the mirror ratios, the node voltages and the predicted figures at every corner. `gomsa netlist ota` renders the subcircuit from that record. A copy of the record is committed as `designs/stage1/sizes.json`, and signoff's `rebuilt` check holds it to the one that `make` builds. `specs/stage2.toml` sizes stage 2 in the same way into `build/sizing/stage2.json`, committed as `designs/stage2/sizes.json`. The figures below come from `make` at commit 43f1c40, unless a paragraph names another run.

## Circuit

The OTA is a fully differential folded cascode with an NMOS input pair. Two gain-boosting amplifiers hold the folding nodes (F) and the sink nodes (S) of the main amplifier.

| group | devices | note |
|---|---|---|
| main amplifier | `in`, `tail`, `src`, `pcas`, `ncas`, `sink` | INP and INN fold into FA and FB; the PMOS cascodes drive OUTN and OUTP |
| booster BP | `bp_*` | NMOS input pair on FA and FB, drives the PMOS cascode gates GPA and GPB |
| booster BN | `bn_*` | PMOS input pair on SA and SB, drives the NMOS cascode gates GNA and GNB |
| booster CMFB | `bp_cm_*`, `bn_cm_*`, `bp_sinkc`, `bn_sinkc` | two NMOS pairs compare a booster's outputs with its reference level; their output-side current sets the controlled half of the booster's sinks through a PMOS diode, a PMOS mirror and an NMOS diode, and their reference side drains into a like diode |
| bias | `b_*` | IBIAS into its diode (the IBIAS net is the NMOS mirror gate), the PMOS mirror diode, the replica levels VGP and VGN of the cascode gates, and VBCM for the CMFB |
| main CMFB | `Cc`, `Cr`, 8 transmission gates | `Cc` from each output to CMC; `Cr` is charged to VCM and VBCM in φ1 and put across `Cc` in φ2 |

Each booster's CMFB sets half of its sink current on short (1 µm) devices, and the rest comes from fixed mirrors. The findings of the ngspice checks that shaped this, and the rest of the sizer's rules, are listed under Checks against ngspice.

The boosters reuse the main amplifier's levels. Their cascode gates sit on VGP and VGN, their sources and sinks on the same mirror densities, so their internal nodes sit where F and S sit. Each booster's own CMFB pairs hold its output common mode at VGP or VGN, which are exactly the cascode gate levels of the main amplifier. Every mirror carries a whole multiple of the 10 µA of IBIAS, and each input device half of its tail.

The replica diodes of VGP and VGN are set at ss, 85 °C and 3.0 V so that the sources and sinks sit the specification's 0.15 V plus a searched margin above their saturation voltage. They are 4 µm long and fed with as many units of IBIAS as keep them 5 µm wide, because a diode at the cascode's own length would be narrower than 1.5 µm on one unit (table finding T4).

Each device is one instance with `w` its whole width and `nf` fingers. The kit's subcircuit passes `w` and `nf` to the model but `mult` only to the mismatch term, and a single instance draws its mismatch over its whole area (design review, R2.3). Fingers are 5 µm to 10 µm wide, so that the width-scaled tables describe them. Every copy of a mirror unit is drawn on the unit's own fingers, so that a mirror of m units has m times the unit's fingers and the diode and its copies share one finger width. The same holds for the diodes and mirrors of the booster CMFBs.

## Method

Each device group has a length from the table grid and an inversion level. The widths follow from the tt tables at a nominal bias, and every other figure is read from the tables of each corner:

- The bias chain is solved per corner. A mirror copies its diode's gate voltage, so each mirror's current is read at that gate voltage and its own drain voltage. Where a CMFB sets a current, the current that the other devices leave decides the CMFB's gate, and for a booster the offset of its common-mode pairs that this takes, which moves the booster's output and so F or S. Every other device's VGS follows from its current, and from them F, S, the tail node, the booster nodes and the replica levels.
- DC gain is `gm1` times the output resistance with both cascodes boosted by their booster's own gain. It is taken at 0 V and ±0.5 V and ±1 V of differential output, and the least is kept.
- Both loops are solved in the frequency domain as small networks: in φ1 the output, the unity-gain switch, the summing node and the array behind its bottom-plate switch; in φ2 the feedback switch and `Cf`, `Cs` to the DAC, and the next stage behind its switch. The folding-node pole is in both.
- The closed-loop poles of the differential half circuit are found in both phases, with every device of the main amplifier and both boosters stamped as its gm, gds and capacitances. The least damping of any complex pole must be 0.5 or more, about 52° of margin for a pole pair. This holds each booster's own loop (booster, cascode, folding node) and the doublets, which the loop gains at the OTA input do not show.
- The φ1 sample after a +1 V to -1 V sign change and the φ2 settling are integrated in time, with the OTA as a transconductor whose output saturates at the tail and branch currents. The φ2 run starts from the next stage's capacitors at the opposite extreme (design review, finding 10).
- Noise has the three terms of the plan, with the OTA's excess factor `n = 1 + (gm_src + gm_sink)/gm1` from the devices. The hold term is `(4/3) n kT/(β Ceff)` with 15 % more bandwidth, the OTA alone; the planner's hold factor of 6 kT is left to the planner.
- Offset σ adds the pair, the sources and sinks referred by their gm over `gm1`, and each booster's own offset, which moves F or S and so the current through the sources' and sinks' output conductance.

The φ1 window runs from the rise of φ1 to the opening of the unity-gain switches, and the φ2 window from the rise of φ2 to the read of the residue. Both follow from `sample_rate_hz` and the clock edges of the specification's `[clock]` table, which are fractions of the period (46 ns and 47.5 ns at 10 MS/s).

### The start

The search starts from a design that `gomsa/sizing/start.py` builds from the specification, the plan and the tables by the gm/ID method. No design is stored in the code. Each step below is written into the record (`start.construction`) with its figure and reason. The tables are those of the slowest corner, the hottest process at the lowest supply, and each width follows from the tt tables as `ota.size` makes it.

| step | rule |
|---|---|
| time constants | each window less a quarter for slewing, over the time constants that bring the charge of a sign change to the φ1 share, or a full-scale step to the φ2 settling share |
| `gm1` | φ1 needs `(Cs + Cf + Cp + Cout)/(0.6 τ1)`, leaving the rest of τ1 to the unity-gain and bottom-plate switches, and φ2 needs `Ceff/(0.75 β τ2)`. The greater is taken, times 1.25 |
| tail | twice the slew current that moves the output and the precharged next stage in a quarter of the φ2 window, or more where the pair cannot give `gm1` at gm/ID 15 |
| pair | the least gm/ID that gives `gm1` on half the tail, and the shortest length that holds 60 % of the offset variance; `Cp` is iterated with its gate |
| branches | half the tail, so that the sources carry the whole tail |
| cascode and booster lengths | the shortest length whose boosted cascodes reach the gain row plus 20 dB |
| sources and sinks | the lowest gm/ID of the search box whose vdsat is 50 mV inside the room that the φ1 excursion (1.3 times the swing), the headroom and the cascode leave, and the shortest length that holds 20 % (sources) or 15 % (sinks) of the offset variance |
| NMOS mirrors | the lowest gm/ID whose vdsat is at most 0.2 V, the room of the booster CMFB tails |
| boosters | the least tail whose input pairs at gm/ID 10 put both boosters 1.4 times above the faster loop crossing, with 1.3 times the cascode gate as their load; each branch a quarter of the tail |
| switches | unity-gain and bottom-plate switches 20 % of τ1 each, the feedback switch 25 % of τ2 |

For stage 1 this gives τ1 = 3.48 ns, τ2 = 5.28 ns, `gm1` = 1.69 mS (φ1 binds), a 280 µA tail with the pair at gm/ID 14.5 and 0.8 µm, branches of 140 µA, 0.5 µm cascodes and boosters, sources at gm/ID 3.5 and sinks at 3.0, both 2 µm long, booster tails of 60 µA and switches of 38, 60 and 23 µm. These are the `start.construction` figures of the record. The sources and sinks take the least gm/ID of the search box whose vdsat fits their room. Evaluated once outside CI at commit 936f5d0 (`search.Evaluation.run` on the record's start design), this start misses the sources' headroom at ss_3v0 (0.105 V against 0.15 V), the output headroom at ss_3v6 (−7 mV), the loop damping at ff_3v6 (0.47) and the common-mode margin of booster BN at ss_3v6 (51°), and a bias device at tt_3v0 sits inside its search margin. It draws 1.004 mA to 1.019 mA over the corners.

### The search box

Each variable takes the values of its own grid, and both ends of every grid follow from the specification, the plan and the tables (`gomsa/sizing/space.py`). The record keeps the box under `box`, and `edges` names each end that the kept design touches.

| variables | step | low end | high end |
|---|---|---|---|
| lengths | the table grid | 0.5 µm, the kit's shortest thick-oxide length | 4 µm, the longest of the grid |
| gm/ID of each device group | 0.5 S/A | the least gm/ID whose vdsat stays below the group's nominal VDS at every grid length and process | the greatest gm/ID that the tables reach at every grid length and process, above their 0.1 nA/µm floor |
| tail, branch, booster tail and booster branch | one IBIAS (two for the tails) | one unit a device, and two for a booster branch, so that its fixed and controlled sinks both exist | the supply row, shared by as many copies as carry the current |
| extra headroom of sources and sinks | 10 mV | the specification's headroom | the lowest supply less the output range and the headroom |
| switch widths | 1 µm | the 5 µm finger | the width whose own capacitance at `VCM` equals `Cs + Cf` |

For stage 1 this gives tails up to 250 units, booster branches up to 62, extra headroom up to 0.85 V and switches up to 956 µm. The gm/ID ends at ss and 85 °C bind the high side: the input pair reaches 16 S/A there against 19 S/A at tt. Every end is physical, so a kept design may sit on any of them. The committed stage-1 design sits on three: the sinks at the longest length, the booster branches at two units and no extra headroom.

The box before commit 96440e8 had fixed ends: tails of 4 to 80 units, switches of 5 µm to 100 µm, extra headroom up to 0.15 V, and gm/ID from 4 or 6 S/A up to 12, 16 or 18 S/A depending on the group. Tried as a new user would at commit b7bb951, 11-bit and 12-bit designs sat on the 80-unit tail and the 100 µm switch, and at 20 MS/s only 2 of 600 runs met every row, with the bottom-plate switch on its ceiling.

### The study

`gomsa size` runs an Optuna study with one trial a design. The constructed start is enqueued as the first trial. The sampler is a seeded local search (`LocalSearchSampler`, seed and trial count from the specification, 600 trials, one process). It moves one variable at a time by whole steps of its grid, in an order drawn from the seed. A variable's step starts at two, doubles after a move that improves and halves after a sweep in which neither direction improved. When no single step helps, pairs of variables move one step each, each pair once, until one helps.

A design that meets every row with its margin at every corner ranks by its supply current. Otherwise it ranks by its row violations summed over all corners, and a design that cannot be sized ranks below both. The objective is the greatest supply current over the corners and the summed violation is the study's constraint (`trial.set_constraint`), so Optuna's `study.best_trial` is the design of the record, and `gomsa size` checks that it is. A move is kept only when it ranks above the incumbent over every corner.

After each corner the trial reports its greatest current so far (`trial.report`) and its summed violation so far. The pruner (`IncumbentPruner`) drops the trial at the first corner after which it can no longer rank above the incumbent, because both figures can only grow with more corners. The corners that dropped most trials go first. The decision is therefore the one that a run of every corner would give, and the worst corner steers the search. With the pruner every complete trial is an improvement.

The study is stored in `build/sizing/stage1.db` through Optuna's RDB storage with SQLite. The sampler replays the study's trials to find its next move, so `gomsa size --resume` continues a stopped study to the same record as an uninterrupted one with the same seed and count. A trial interrupted inside its objective stays in the file without a verdict, and the resumed study runs its move again. `--resume` refuses a study whose specification, limits, plan, search box, seed or sampler differ from the run's, and a file that is not a study. SQLite is set to write without waiting for the disk, because the study is a build product and each trial writes its parameters and every corner.

The rows and the bounds that the search keeps:

| row | figure | bound kept by the search |
|---|---|---|
| `dc_gain` | least DC gain | 72.25 dB + 3 dB |
| `phase_margin` | lesser of the φ1 and φ2 loops | 60° + 3° |
| `residue_error` and its shares | φ1 sample, φ2 static error, φ2 settling | 0.05, 0.15 and 0.30 LSB, 0.5 LSB in all |
| `input_noise` | three terms at the corner's temperature | 200 µV − 10 µV |
| `offset` | σ with every term | 1.5 mV |
| `supply_current` | VDDA with boosters, bias and CMFB, and IBIAS | 2.5 mA − 0.25 mA |
| source headroom | sources and sinks above vdsat at ss and 85 °C | 0.15 V |
| folding current | main sources over the tail, so that no folding node collapses while the pair slews | 1 |
| bias headroom | tails and bias legs above vdsat | 0.02 V |
| output headroom | output devices above vdsat at the ends of the swing and of the φ1 excursion | 0.02 V |
| loop damping | least damping of the closed-loop poles, φ1 and φ2 | 0.5 + 0.05 |
| booster common-mode loops | margin of each booster's own CMFB loop | 60° + 3° |
| booster placement | booster unity-gain frequency over the faster loop crossing, and the held node's pole over it | 1.2 each |

When no design meets every row, `gomsa size` still writes the record of the best sized one, marked `"feasible": false`, names every row that it misses with its figure, corner and limit, and exits 1. When no design can be sized at all, the record holds the start and the reason, and the exit status is 1 too.

The rules below let every device of a point of the box be drawn:

- A one-unit mirror narrower than a 5 µm finger takes the shortest longer grid length at which it is a finger wide, and at 4 µm it is widened to a finger. The unit sets every mirror of its kind, so the ratios hold.
- The CMFB reference diode is a replica of the sinks on as many units of IBIAS as keep it a finger wide, with its leg on as many.
- Any other device narrower than a finger is widened to one, and its inversion level follows.
- Each booster branch carries at least two units, so that its fixed and controlled sinks both exist.
- Where the output runs into a cascode at an end of the swing or of the φ1 excursion, that cascode is read at the tables' least VDS, 50 mV. The design keeps its figures and misses the output-headroom row by as much as it is short.

A design that still fails ranks below every sized design, with the reason in the record. Far from the constructed start this happens: a bias chain with no solution, a node off the tables, or a large extra headroom on sources of low gm/ID, whose replica chain leaves the tables. The local-search studies below sized every trial, while Optuna's own samplers could not evaluate 92 to 207 of their 600 trials at ss_3v0 (two of them failed in the replica chain itself).

### Samplers

`make sampler-study` (`studies/samplers/run.py`, outside CI) runs stage 1 at seeds 1, 2 and 3 and stage 2 at seed 1 with each of three samplers, 600 trials each, on one core each. Every study has the constructed start enqueued, the same pruner and the same constraint. TPE is Optuna's multivariate `TPESampler`, which takes the constraint. CMA-ES is Optuna's `CmaEsSampler` from the start (`x0`), with a step of 0.1 of each range and margins for the integer grids. It leaves the lengths, which are categorical, to a TPE sampler, and it does not take the constraint. Optuna's GP sampler needs PyTorch, which the project does not install, so it was not run. The table is the run at commit 936f5d0. The least violation is the summed row violation of the best complete trial, zero where a trial met every row.

| stage | seed | sampler | first feasible trial | trials that met every row | could not be evaluated | least violation | supply current (mA) |
|---|---|---|---|---|---|---|---|
| 1 | 1 | local search | 35 | 29 | 0 | 0 | 0.793 |
| 1 | 1 | TPE | none | 0 | 95 | 3.277 | none feasible |
| 1 | 1 | CMA-ES | none | 0 | 207 | 12.391 | none feasible |
| 1 | 2 | local search | 32 | 27 | 0 | 0 | 0.862 |
| 1 | 2 | TPE | none | 0 | 92 | 11.818 | none feasible |
| 1 | 2 | CMA-ES | none | 0 | 201 | 14.451 | none feasible |
| 1 | 3 | local search | 29 | 31 | 0 | 0 | 0.831 |
| 1 | 3 | TPE | none | 0 | 123 | 1.276 | none feasible |
| 1 | 3 | CMA-ES | none | 0 | 134 | 10.677 | none feasible |
| 2 | 1 | local search | 32 | 37 | 0 | 0 | 0.446 |
| 2 | 1 | TPE | none | 0 | 94 | 1.711 | none feasible |
| 2 | 1 | CMA-ES | none | 0 | 143 | 1.711 | none feasible |

The constructed start misses a few rows, and the local search meets every row within 29 to 35 trials at every seed. Neither of Optuna's samplers met every row in 600 trials. TPE draws from the whole box: at stage 1 and seed 1, 496 of its trials were dropped after a corner, 95 could not be evaluated, and only 9 ranked above the incumbent. CMA-ES moves every variable at once from the start and ranks trials by their current alone, since it does not take the constraint. At the same seed only 2 of its trials ranked above the incumbent. The local search is therefore the default (`--sampler local`), and `--sampler tpe` and `--sampler cmaes` stay for comparison. The three local-search seeds of stage 1 end within 8.7 % of each other, and seed 1 is the committed design.

The step doubling came in with the study. Without it (commit 6f89189), the local search reached 0.805 mA for stage 1 at seed 1 and 0.466 mA for stage 2, and in the 20 MS/s case below no trial met every row at seed 1 (2 at seed 2). With it the same studies reach 0.793 mA, 0.446 mA, and 4 and 16 such trials at 20 MS/s. These runs were made outside CI at commits 6f89189 and 936f5d0, the 20 MS/s seed-2 run on a copy of 6f89189 with the step doubling added.

`make` draws the optimization history of the stage-1 study into `doc/sizing_history.png` (`gomsa size --chart`). Grey points are complete trials that miss a row, and pruned trials are not drawn.

![optimization history of the stage-1 study](sizing_history.png)

### Other specifications

We sized three specifications of `tests/cases/sizing/` once outside CI at commit 936f5d0, each with its own plan, seed 1 and 600 trials on one core.

| case | trials that met every row | first | supply current | tail | bottom-plate switch | edges touched |
|---|---|---|---|---|---|---|
| 11 bits at 10 MS/s (`eleven_bit.toml`) | 15 | 562 | 2.056 mA | 70 units | 216 µm | PMOS cascode length 0.5 µm, booster branch 2 units, extra headroom 0 |
| 12 bits at 5 MS/s (`twelve_bit.toml`) | 10 | 176 | 2.242 mA | 94 units | 325 µm | PMOS cascode length 0.5 µm, NMOS cascode gm/ID 16 S/A, booster branch 2 units, extra headroom 0 |
| 10 bits at 20 MS/s (`twenty_msps.toml`) | 4 | 247 | 1.941 mA | 42 units | 362 µm | PMOS cascode length 0.5 µm, NMOS cascode gm/ID 16 S/A, extra headroom 0 |

Every edge that these designs touch is physical: the table grid, the tables' weak-inversion reach, the two sinks of a booster branch and the specification's headroom. The 12-bit tail and every bottom-plate switch lie beyond the old fixed ceilings. The 12-bit start asks for a tail of 122 units, whose outputs run into the cascodes at ss_3v6, and it is sized because the cascodes are read at the tables' least VDS there. `tests/test_search.py` runs the 20 MS/s case in CI and requires more than the 2 of 600 of the fixed box.

## Predicted figures

This table and the device table below are printed by `scripts/sizing_tables.py` from the sizing record.

| figure | tt_3v0 | tt_3v6 | ss_3v0 | ss_3v6 | ff_3v0 | ff_3v6 | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| DC gain, least over ±1 V (dB) | 131.5 | 134.4 | 128.8 | 132.4 | 133.7 | 136.9 | ≥ 72.25 | 56.6 at ss_3v0 |
| phase margin, lesser loop (deg) | 87.2 | 85.9 | 87.3 | 86.1 | 86.9 | 85.5 | ≥ 60 | 25.5 at ff_3v6 |
| φ1 loop crossing (MHz) | 75.8 | 74.3 | 64.0 | 62.8 | 96.0 | 94.0 |  |  |
| φ2 loop crossing (MHz) | 52.6 | 52.9 | 44.3 | 44.5 | 66.8 | 67.2 |  |  |
| residue error, sum of shares (LSB) | 0.0037 | 0.0012 | 0.0195 | 0.0076 | 0.0003 | 0.0001 | ≤ 0.5 | 0.4805 at ss_3v0 |
| φ1 sample after a sign change (LSB) | 0.0033 | 0.0009 | 0.0175 | 0.0062 | 0.0002 | 0.0000 | ≤ 0.05 | 0.0325 at ss_3v0 |
| φ1 output excursion (V) | 0.656 | 0.698 | 0.639 | 0.687 | 0.673 | 0.710 |  |  |
| φ2 static error (LSB) | 1.47e-04 | 1.08e-04 | 1.96e-04 | 1.36e-04 | 1.17e-04 | 8.22e-05 | ≤ 0.15 | 1.50e-01 at ss_3v0 |
| φ2 settling error (LSB) | 0.0002 | 0.0001 | 0.0018 | 0.0013 | 0.0000 | 0.0000 | ≤ 0.3 | 0.2982 at ss_3v0 |
| input noise (µV) | 126.4 | 126.5 | 139.3 | 139.4 | 110.2 | 110.3 | ≤ 200 | 60.6 at ss_3v6 |
|   switches | 67.7 | 67.6 | 73.9 | 73.8 | 59.7 | 59.6 |  |  |
|   OTA, φ1 sample | 81.8 | 81.8 | 90.6 | 90.7 | 70.9 | 70.9 |  |  |
|   OTA, φ2 hold | 68.5 | 68.8 | 75.7 | 76.0 | 59.6 | 59.9 |  |  |
| offset σ (mV) | 1.340 | 1.341 | 1.365 | 1.366 | 1.312 | 1.313 | ≤ 1.5 | 0.134 at ss_3v6 |
| supply current (mA) | 0.781 | 0.790 | 0.783 | 0.793 | 0.775 | 0.785 | ≤ 2.5 | 1.707 at ss_3v6 |
| sources and sinks above vdsat (V) | 0.151 | 0.157 | 0.151 | 0.152 | 0.141 | 0.146 | ≥ 0.15 | 0.001 at ss_3v0 |
| output devices above vdsat at the swing ends (V) | 0.282 | 0.241 | 0.231 | 0.173 | 0.343 | 0.322 | ≥ 0 | 0.173 at ss_3v6 |
| GBW into Ceff (MHz) | 124.6 | 125.8 | 104.9 | 105.8 | 158.5 | 160.1 |  |  |
| folding-node pole (MHz) | 591 | 606 | 514 | 526 | 708 | 729 |  |  |
| booster BP unity gain (MHz) | 102 | 105 | 86 | 89 | 128 | 132 |  |  |
| booster BN unity gain (MHz) | 99 | 102 | 90 | 91 | 117 | 119 |  |  |
| Cp, summing node (pF) | 0.406 | 0.401 | 0.403 | 0.399 | 0.408 | 0.402 |  |  |
| DC gain with both booster tails halved (dB) | 69.4 | 71.6 | 67.7 | 70.1 | 69.9 | 72.3 | | |

With both booster tails halved, each booster's fixed sinks take more than its branches carry and its CMFB loses control, so the predicted gain falls to 67.7 dB to 72.3 dB. That is below the 72.25 dB row at five of the six corners, and only just above it at ff_3v6. The row holds the least gain over the corners, so the `dc_gain` row may still catch the `booster_tail_halved` fault once the `ota_dc` bench exists. The design was not changed to bring this about.

## Devices

The operating point is at ss_3v0, the corner of the headroom rule. W is the whole width of one device, and count is the number of devices of that size.

| device | kind | count | W (µm) | L (µm) | fingers | ID (µA) | gm/ID (S/A) | VDS (V) | VDS − VDSAT (V) |
|---|---|---|---|---|---|---|---|---|---|
| in | nfet | 2 | 108.35 | 1 | 11 | 97.2 | 12.0 | 2.055 | 1.922 |
| tail | nfet | 1 | 104.80 | 3 | 20 | 194.3 | 4.7 | 0.464 | 0.151 |
| src | pfet | 2 | 219.20 | 2 | 40 | 192.6 | 5.5 | 0.481 | 0.181 |
| pcas | pfet | 2 | 195.80 | 0.6 | 20 | 95.4 | 12.9 | 1.019 | 0.890 |
| ncas | nfet | 2 | 117.48 | 0.8 | 12 | 95.4 | 13.3 | 0.990 | 0.877 |
| sink | nfet | 2 | 57.36 | 4 | 6 | 95.4 | 4.4 | 0.510 | 0.163 |
| bp_in | nfet | 2 | 5.60 | 1 | 1 | 30.0 | 5.5 | 1.446 | 1.152 |
| bp_tail | nfet | 1 | 31.44 | 3 | 6 | 60.0 | 4.8 | 1.090 | 0.778 |
| bp_src | pfet | 2 | 54.80 | 2 | 10 | 48.0 | 5.5 | 0.463 | 0.163 |
| bp_pcas | pfet | 2 | 39.16 | 0.6 | 4 | 18.1 | 13.1 | 1.136 | 1.013 |
| bp_ncas | nfet | 2 | 23.49 | 0.8 | 3 | 18.1 | 13.5 | 0.887 | 0.777 |
| bn_in | pfet | 2 | 15.76 | 1 | 2 | 29.8 | 6.0 | 1.513 | 1.193 |
| bn_tail | pfet | 1 | 65.76 | 2 | 12 | 59.6 | 5.5 | 0.976 | 0.676 |
| bn_ncas | nfet | 2 | 23.49 | 0.8 | 3 | 19.2 | 13.3 | 1.022 | 0.909 |
| bn_pcas | pfet | 2 | 39.16 | 0.6 | 4 | 19.2 | 12.9 | 1.010 | 0.882 |
| bn_src | pfet | 2 | 21.92 | 2 | 4 | 19.2 | 5.5 | 0.457 | 0.157 |
| bp_sink | nfet | 2 | 5.24 | 3 | 1 | 9.8 | 4.7 | 0.513 | 0.201 |
| bp_sinkc | nfet | 2 | 5.25 | 1 | 1 | 8.3 | 9.3 | 0.513 | 0.348 |
| bp_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 8.1 | 9.1 | 1.491 | 1.321 |
| bp_cm_tail | nfet | 2 | 10.48 | 3 | 2 | 18.5 | 4.4 | 0.333 | 0.020 |
| bp_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 16.2 | 8.0 | 1.177 | 0.947 |
| bp_cm_load | pfet | 1 | 14.70 | 1 | 2 | 20.9 | 7.0 | 1.177 | 0.920 |
| bp_cm_mirror | pfet | 1 | 14.70 | 1 | 2 | 17.1 | 8.0 | 2.064 | 1.833 |
| bp_cm_ndiode | nfet | 1 | 10.50 | 1 | 2 | 17.1 | 9.3 | 0.936 | 0.771 |
| bn_sink | nfet | 2 | 15.72 | 3 | 3 | 29.4 | 4.7 | 0.510 | 0.198 |
| bn_sinkc | nfet | 2 | 10.50 | 1 | 2 | 19.6 | 8.6 | 0.510 | 0.334 |
| bn_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 9.6 | 8.5 | 1.374 | 1.189 |
| bn_cm_tail | nfet | 2 | 10.48 | 3 | 2 | 19.3 | 4.7 | 0.428 | 0.115 |
| bn_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 19.3 | 7.3 | 1.199 | 0.951 |
| bn_cm_load | pfet | 1 | 14.70 | 1 | 2 | 19.3 | 7.3 | 1.199 | 0.951 |
| bn_cm_mirror | pfet | 1 | 29.40 | 1 | 4 | 40.6 | 7.3 | 2.045 | 1.797 |
| bn_cm_ndiode | nfet | 1 | 21.00 | 1 | 4 | 40.6 | 8.7 | 0.955 | 0.778 |
| b_ref | nfet | 1 | 5.24 | 3 | 1 | 10.0 | 4.8 | 1.128 | 0.816 |
| b_pleg | nfet | 1 | 5.24 | 3 | 1 | 10.1 | 4.8 | 1.710 | 1.398 |
| b_pdiode | pfet | 1 | 10.96 | 2 | 2 | 10.1 | 5.5 | 1.290 | 0.989 |
| b_cmleg | pfet | 1 | 10.96 | 2 | 2 | 10.2 | 5.5 | 1.829 | 1.528 |
| b_cmref | nfet | 1 | 5.74 | 4 | 1 | 10.2 | 4.3 | 1.171 | 0.815 |
| b_gnref | nfet | 1 | 5.40 | 4 | 1 | 30.4 | 2.4 | 1.533 | 0.916 |
| b_gpref | pfet | 1 | 7.57 | 4 | 1 | 10.0 | 3.0 | 1.570 | 1.039 |
| b_gnleg | pfet | 1 | 32.88 | 2 | 6 | 30.4 | 5.5 | 1.467 | 1.167 |
| b_gpleg | nfet | 1 | 5.24 | 3 | 1 | 10.0 | 4.8 | 1.430 | 1.118 |

## Checks against ngspice

`tests/test_sizing_spice.py` runs the rendered `ota` netlist in ngspice. The operating point in unity gain, with an ideal common-mode loop on CMC, is compared node by node (F, S, tail, VGP, VGN, CMC within 40 mV) and in supply current (within 5 %) at all six corners. A transient at ss_3v0 puts the OTA in its φ1 network with the `mdac_sc` switches as thick-oxide transmission gates and ideal array capacitors, steps the input from +1 V to -1 V differential, and compares the top-plate charge error 46 ns later with the predicted φ1 sample (within a factor of 1.5). It also requires the run to have settled 2 µs later. A third run inserts 10 mV in series with one input of each booster and compares the change of the input-referred offset with the sizer's referral of booster offsets.

Earlier sizings failed these runs, and each failure changed the circuit or the sizer:

| # | seen in ngspice | cause | change |
|---|---|---|---|
| S1 | the booster nodes oscillated near 50 MHz, in common mode | each booster's CMFB set all of its long PMOS sources through one diode, whose node, loaded by those wide gates, sat near 13 MHz | the CMFB sets part of the sinks on short devices; the sizer solves each booster's common-mode loop and holds its margin |
| S2 | after the sign change the outputs oscillated differentially near 40 MHz and never settled | the booster loops (booster, cascode, folding node) were underdamped; the folding-node pole of long, wide PMOS sources sat at 160 MHz | the sizer finds the closed-loop poles of the half circuit with both boosters and holds their damping to 0.5 |
| S3 | the φ1 sample was 38 LSB off at 46 ns against 0.04 predicted | the sources carried less than the tail, so a folding node collapsed by 1.8 V while the pair slewed and the booster railed | the sources carry at least the whole tail |
| S4 | S sat 40 mV to 65 mV above its prediction, and F up to 50 mV below at 3.6 V | the sizer took mirrored currents as exact; the booster CMFBs took up the mirrors' errors at their own drain voltages with an offset of their pairs | the CMFB sets half of the sinks' current and its pairs drain into like diodes; the sizer solves each mirror from its gate voltage at its own drain voltage, and each booster's CMFB offset from the current its controlled sinks must carry |
| S5 | on the first design of the search from a constructed start (0.823 mA, run before commit 0a8e76e and not committed), `make predict` and an ngspice operating point found the controlled sinks of booster BP 24 % below their predicted gm at tt_3v0 (5.1 µA against 7.2 µA) | the PMOS mirror diode sat on two 5.3 µm fingers and the sources on 9.6 µm fingers, and the models' narrow-width behaviour put the sources 4.5 % below the table's copy; the controlled sinks carry what the branch leaves, so they took the whole error | every copy of a mirror unit keeps the unit's finger width |

The half circuit of the damping rule also counted the output devices' and the input device's own capacitances twice, once as stamped devices and once in the lumped node capacitances. That was mended with S4.

The sized design of commit 43f1c40 agrees with ngspice in these runs (the test functions run once outside CI on its build):

| check | predicted | ngspice | tolerance |
|---|---|---|---|
| φ1 sample after the sign change, ss_3v0 | 0.0175 LSB | 0.0297 LSB | factor 1.5, missed (listed in `tests/misses.toml`) |
| booster BP offset to the input, ss_3v0 | 0.0198 | 0.0175 | factor 1.5 |
| booster BN offset to the input, ss_3v0 | 0.0108 | 0.0097 | factor 1.5 |
| supply current, six corners | 0.775 mA to 0.793 mA | within 0.38 % | 5 % |
| F, S, tail, VGP, VGN, CMC, six corners | | within 18.6 mV | 40 mV |

The φ1 sample now misses its check on the unsafe side: ngspice samples 1.70 times worse than the model, where the design of commit 1a296e4 sampled 1.52 times better and the earlier stored design 1.50 times worse. The sample model leaves out the booster dynamics during the kick, and its error moves with the design. The 0.0297 LSB of ngspice is still inside the 0.05 LSB share.

## Prediction check

`gomsa predict` (`make predict`, and `make check` before `signoff run`) recomputes the sizer's predictions of the sized design from the sizing record and the tables as they stand, and runs the `ota` netlist in ngspice at all six corners, one run a corner, each in its own folder under `build/runs/predict/` with one thread. Each run holds the OTA in its φ2 network with ideal `Cs`, `Cf` and the next stage's load, a 1 GH inductor across each `Cf` for the DC path and an ideal common-mode loop on CMC through a 1 GH inductor. These ideal elements live in that deck only. The run fails when the differential output is more than 10 mV off or the output common mode more than 20 mV from VCM.

It compares the gm of every transistor of the OTA but the CMFB switches (±20 %), the gain at 10 Hz (±3 dB) and the GBW (±20 %), taken as the gain times the frequency at 1 MHz, on the single-pole slope below the zero that `Cf` feeds forward. The prediction of gain and GBW solves the same network in the half circuit. Every figure is written to `build/runs/predict/figures.txt`, and `gomsa predict` exits 1 naming each figure outside its tolerance.

In `make predict` on the build of commit 43f1c40 every figure is inside its tolerance at every corner:

| figure | worst ratio or difference | corner |
|---|---|---|
| gm | 0.933 (`bp_cm_ndiode`) | ss_3v6 |
| gain at 10 Hz | 1.91 dB above the prediction (129.37 dB against 127.46 dB) | ss_3v0 |
| GBW | 1.012 (91.0 MHz against 89.9 MHz) | ss_3v6 |

`make predict` judges stage 1 only. We ran `gomsa predict` once outside CI on the stage-2 record of 43f1c40, with its own netlist rendered by `gomsa netlist --sizing build/sizing/stage2.json`, and every figure was inside its tolerance too: the worst gm ratio 0.941 (`bn_cm_ndiode`, ff_3v0), the gain 2.30 dB above the prediction at ss_3v0 and the GBW ratio 0.972 at ff_3v0.

Two planted faults check it, each a patch in `tests/faults/` that signoff applies to a copy. `ss_read_as_ff` makes the lookup read the ss table for ff (design review, finding 7). `booster_tail_halved_predict` halves each booster's tail in the one function that turns the sizing record into booster sizes, which the netlist renders again (finding 6). At commit 1a296e4, under the first the predicted NMOS gm at ff moved by 1.36 to 1.53 times and fell outside its tolerance, and under the second the boosters lost their common mode and the operating-point guard failed first, with the output common mode at 0.52 V. The `faults` check of `signoff run` repeats both on every landing.

## What the model leaves out

- The φ1 and φ2 transients integrate the OTA as one transconductor, without its boosters, and the loop gains at the OTA input leave the booster doublets out. The closed-loop poles of the half circuit hold them, and the placement rows keep each booster's unity-gain frequency above the faster loop crossing and below the pole of the node it holds, where the doublets settle quickly.
- The DC gain at the centre of the swing is 127.5 dB to 134.7 dB in the model, the product of the main and booster cascode gains, and ngspice gives 129.4 dB to 135.6 dB at 10 Hz in the prediction check. With both booster tails halved, each booster's fixed sinks take more than its branches carry, its CMFB loses control and the least gain falls to 67.7 dB to 72.3 dB, below the 72.25 dB row at every corner but ff_3v6. The `ota_dc` bench on the extracted netlist will judge the row and the fault's second entry.
- `Cp` from the sizer's devices is about 0.40 pF, against the planner's planning input of 0.3 pF. The noise row still holds with it, and the planner is not run again with the sizer's figure.
- The φ1 and φ2 windows take the clock edges as fractions of the period. Stage 2 samples while stage 1 amplifies, so its edges really come from the converter's clock generator, and at the same fractions its φ1 window is slightly short and its φ2 window slightly long.
- The mismatch coefficients are the kit's `sw_mm_vth0` of each device. The 200 pairs of the second review give 8.28 mV·µm for the NMOS, against the kit's 8.2 mV·µm.
