# Sizer

`gomsa size specs/stage1.toml` sizes the whole `ota` cell by the gm/ID method and writes `build/sizing/stage1.json`, with the sizes, the mirror ratios, the node voltages and the predicted figures at every corner. `gomsa netlist ota` renders the subcircuit from that record. A copy of the record is committed as `designs/stage1/sizes.json`, and signoff's `rebuilt` check holds it to the one that `make` builds. `specs/stage2.toml` sizes stage 2 in the same way into `build/sizing/stage2.json`, committed as `designs/stage2/sizes.json`. The figures below come from `make` at commit 17a4132, unless a paragraph names another run. The two-stage class A/AB rival, `ota_ab`, is sized by the same study with `--topology ota_ab`, and `doc/two_stage.md` describes it.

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
- Both loops are solved in the differential half circuit, with every device of the main amplifier and both boosters stamped as its gm, gds and capacitances. In φ1 the output drives the summing node through the unity-gain switch, and the array hangs behind its bottom-plate switch. In φ2 the output drives `Cf` through the feedback switch, `Cs` goes to the DAC and the next stage sits behind its switch. The loop gain is taken through a probe at the OTA input, a voltage and a current injection between the summing node and the input pair's gate, as the benches take it (`network.loop_gain`).
- The on-resistance of the bottom-plate, feedback and next-stage switches puts a zero in each loop, so the loops are solved with those switches at VCM and at both ends of the swing. The crossing and margin of each phase are given at VCM, where an AC bench puts them, and the phase-margin row takes the least over both phases and the three levels.
- The closed-loop poles of the same half circuit are found in both phases at the same three levels. The least damping of any complex pole must be 0.5 or more, about 52° of margin for a pole pair. This also holds each booster's own loop (booster, cascode, folding node) and the doublets.
- The switched-capacitor CMFB has one capacitance for `Cc` and `Cr` and both halves of its gates as search variables. Their load is in the output capacitance of both loops (`Cc` in φ1, both in φ2), and so in `Ceff` and the hold noise. The common mode of the output at the end of each phase is predicted from the error of the CMFB reference and the charge that the gates leave as they open (see The CMFB below).
- The φ1 sample after a +1 V to -1 V sign change and the φ2 settling are integrated in time, with the OTA as a transconductor whose output saturates at the tail and branch currents. The φ2 run starts from the next stage's capacitors at the opposite extreme (design review, finding 10).
- Noise has the three terms of the plan, with the OTA's excess factor `n = 1 + (gm_src + gm_sink)/gm1` from the devices. The hold term is `(4/3) n kT/(β Ceff)` with 15 % more bandwidth, the OTA alone; the planner's hold factor of 6 kT is left to the planner.
- Offset σ adds the pair, the sources and sinks referred by their gm over `gm1`, and each booster's own offset, which moves F or S and so the current through the sources' and sinks' output conductance.

The φ1 window runs from the rise of φ1 to the opening of the unity-gain switches, and the φ2 window from the rise of φ2 to the read of the residue. Both follow from `sample_rate_hz` and the clock edges of the specification's `[clock]` table, which are fractions of the period (46 ns and 47.5 ns at 10 MS/s).

### The CMFB

In φ2 each `Cr` joins the output to CMC beside `Cc`, and in φ1 it is charged between VCM and VBCM. The main CM loop holds CMC where the sinks need it, so the output common mode in φ2 settles where each refresh takes out of the island of CMC and the `Cr` plate as much charge as the gates left there, and in φ1 it moves from that level by the charge that the CMC-side gate left on CMC at the end of φ2, over the two `Cc`.

The charge of each opening edge is found in time over the 0.5 ns edge of the benches. The gates that open together (RP1 from the output and RP2 from CMC at the end of φ2, RP1 from VCM and RP2 from VBCM at the end of φ1) sit in a small network of their nodes, `Cr`, `Cc`, the sinks' gates on CMC, the output and VBCM, which hold their charge over the edge. Each gate couples into each side through half of its gate capacitance from the tables, and its channel conducts between its sides until it pinches off, with its conductance read at the overdrive that the moving sides leave. A fast edge thus leaves the channel charge half and half, and a slow one by the sides' capacitances. As φ2 starts, the CMC-side gate's whole gate charge returns to the island.

The sizer holds the charge steps to 10 mV at the end of either phase (7 mV with its margin), and the output common mode with the reference's error to 20 mV (15 mV), the benches' window. The CMFB reference diode is trimmed in width so that VBCM sits where the sinks need CMC at tt and the design supply, since a plain replica of the sinks sat 11 mV to 15 mV off in the record of commit 8fe0694, and that error reaches the output common mode whole.

Against the clocked run of `gomsa predict`, the model gives the step of the φ1 level over the φ2 level within 30 % where it is large (the CMFB at 50 fF and one-finger gates, `tests/test_cmfb.py`: 65.1 mV against 67.7 mV in ngspice at ss_3v0 and 165.8 mV against 186.0 mV at ff_3v6, its fixture run once outside CI on the build of commit 17a4132). The φ2 level itself, which rests on small differences of charges that partly cancel, and the reference's error are known less well. The search therefore takes `Cr` as large as `Cc`, so that an error of 1 fC moves the φ2 level by 2.6 mV at the committed 390 fF. With the two searched apart, a study on the working tree after commit 87e149c (outside CI, not committed) kept a 350 fF `Cc` beside a 50 fF `Cr`, and its clocked run ended φ2 33 mV above VCM at ff_3v6, where the model gave 14 mV. The model leaves out the CM loop's own settling inside each phase, which matters only where the two levels lie far apart.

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
| CMFB | the NMOS half of the gates one finger wide, the PMOS half up to four times as wide whose larger common-mode step at the slowest and the fastest corner (ss_3v0, ff_3v6) is least with `Cc` and `Cr` at half the planned CMFB capacitance, then the `Cc` and `Cr` that bring that step to half its bound |

For stage 1 this gives τ1 = 3.48 ns, τ2 = 5.28 ns, `gm1` = 1.69 mS (φ1 binds), a 280 µA tail with the pair at gm/ID 14.5 and 0.8 µm, branches of 140 µA, 0.5 µm cascodes and boosters, sources at gm/ID 3.5 and sinks at 3.0, both 2 µm long, booster tails of 60 µA, switches of 38, 60 and 23 µm, and the CMFB at 390 fF with gate halves of 5 µm (NMOS) and 11 µm (PMOS). These are the `start.construction` figures of the record. The sources and sinks take the least gm/ID of the search box whose vdsat fits their room. Evaluated once outside CI at commit 936f5d0 (`search.Evaluation.run` on the record's start design), this start misses the sources' headroom at ss_3v0 (0.105 V against 0.15 V), the output headroom at ss_3v6 (−7 mV), the loop damping at ff_3v6 (0.47) and the common-mode margin of booster BN at ss_3v6 (51°), and a bias device at tt_3v0 sits inside its search margin. It draws 1.004 mA to 1.019 mA over the corners.

### The search box

Each variable takes the values of its own grid, and both ends of every grid follow from the specification, the plan and the tables (`gomsa/sizing/space.py`). The record keeps the box under `box`, and `edges` names each end that the kept design touches.

| variables | step | low end | high end |
|---|---|---|---|
| lengths | the table grid | 0.5 µm, the kit's shortest thick-oxide length | 4 µm, the longest of the grid |
| gm/ID of each device group | 0.5 S/A | the least gm/ID whose vdsat stays below the group's nominal VDS at every grid length and process | the greatest gm/ID that the tables reach at every grid length and process, above their 0.1 nA/µm floor |
| tail, branch, booster tail and booster branch | one IBIAS (two for the tails) | one unit a device, and two for a booster branch, so that its fixed and controlled sinks both exist | the supply row, shared by as many copies as carry the current |
| extra headroom of sources and sinks | 10 mV | the specification's headroom | the lowest supply less the output range and the headroom |
| switch widths | 1 µm | the 5 µm finger | the width whose own capacitance at `VCM` equals `Cs + Cf` |
| CMFB capacitance, `Cc` and `Cr` alike | 10 fF | 10 fF, the kit's least 2 µm MIM square rounded up | as large as `Cf` |
| CMFB gate halves, NMOS and PMOS apart | 1 µm | the 5 µm finger | the width whose own capacitance at `VCM` equals `Cf` |

For stage 1 this gives tails up to 250 units, booster branches up to 62, extra headroom up to 0.85 V, switches up to 956 µm, CMFB capacitors up to 1070 fF and CMFB gate halves up to 478 µm. The gm/ID ends at ss and 85 °C bind the high side: the input pair reaches 16 S/A there against 19 S/A at tt. Every end is physical, so a kept design may sit on any of them. The committed stage-1 design sits on six: the PMOS cascodes at the shortest length, the sinks at the longest length and the least gm/ID, the booster branches at two units, no extra headroom and the NMOS half of the CMFB gates at one finger.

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
| `phase_margin` | least of the φ1 and φ2 loops, with the switches at VCM and the ends of the swing | 60° + 3° |
| `residue_error` and its shares | φ1 sample, φ2 static error, φ2 settling | 0.05, 0.15 and 0.30 LSB, 0.5 LSB in all |
| `input_noise` | three terms at the corner's temperature | 200 µV − 10 µV |
| `offset` | σ with every term | 1.5 mV |
| `supply_current` | VDDA with boosters, bias and CMFB, and IBIAS | 2.5 mA − 0.25 mA |
| source headroom | sources and sinks above vdsat at ss and 85 °C | 0.15 V |
| folding current | main sources over the tail, so that no folding node collapses while the pair slews | 1 |
| bias headroom | tails and bias legs above vdsat | 0.02 V |
| output headroom | output devices above vdsat at the ends of the swing and of the φ1 excursion | 0.02 V |
| loop damping | least damping of the closed-loop poles, φ1 and φ2, at the same three levels | 0.5 + 0.05 |
| booster common-mode loops | margin of each booster's own CMFB loop | 60° + 3° |
| booster placement | booster unity-gain frequency over the faster loop crossing, and the held node's pole over it | 1.2 each |
| CMFB charge step | output common mode moved by the CMFB gates' charge at the end of either phase | 10 mV − 3 mV |
| output common mode | the same with the CMFB reference's error, from VCM | 20 mV − 5 mV |

The booster common-mode margins that the search keeps are the sizer's model. Probed in ngspice on the record of commit 05a7b86 (outside CI, not committed), booster BN's common-mode loop has far less margin, below 60°.

When no design meets every row, `gomsa size` still writes the record of the best sized one, marked `"feasible": false`, names every row that it misses with its figure, corner and limit, and exits 1. When no design can be sized at all, the record holds the start and the reason, and the exit status is 1 too.

The rules below let every device of a point of the box be drawn:

- A one-unit mirror narrower than a 5 µm finger takes the shortest longer grid length at which it is a finger wide, and at 4 µm it is widened to a finger. The unit sets every mirror of its kind, so the ratios hold.
- The CMFB reference diode is a replica of the sinks on as many units of IBIAS as keep it 1.1 fingers wide, with its leg on as many, and its width is then trimmed as The CMFB says.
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
| DC gain, least over ±1 V (dB) | 128.4 | 131.7 | 124.6 | 128.9 | 130.5 | 133.5 | ≥ 72.25 | 52.4 at ss_3v0 |
| phase margin, least over both loops and the switch levels (deg) | 84.5 | 85.5 | 84.6 | 85.7 | 84.2 | 85.2 | ≥ 60 | 24.2 at ff_3v0 |
| φ1 loop crossing at VCM (MHz) | 65.7 | 65.9 | 55.5 | 55.7 | 83.0 | 83.4 |  |  |
| φ1 loop margin at VCM (deg) | 86.6 | 86.1 | 86.9 | 86.4 | 86.1 | 85.7 |  |  |
| φ2 loop crossing at VCM (MHz) | 37.0 | 37.4 | 31.2 | 31.5 | 46.8 | 47.3 |  |  |
| φ2 loop margin at VCM (deg) | 87.4 | 87.5 | 87.5 | 87.6 | 87.2 | 87.3 |  |  |
| least damping of the closed-loop poles | 0.858 | 0.866 | 0.865 | 0.877 | 0.841 | 0.845 | ≥ 0.5 | 0.341 at ff_3v0 |
| residue error, sum of shares (LSB) | 0.0216 | 0.0152 | 0.0933 | 0.0693 | 0.0020 | 0.0013 | ≤ 0.5 | 0.4067 at ss_3v0 |
| φ1 sample after a sign change (LSB) | 0.0087 | 0.0035 | 0.0392 | 0.0188 | 0.0007 | 0.0002 | ≤ 0.05 | 0.0108 at ss_3v0 |
| φ1 output excursion (V) | 0.599 | 0.641 | 0.583 | 0.631 | 0.617 | 0.653 |  |  |
| φ2 static error (LSB) | 1.91e-04 | 1.40e-04 | 2.75e-04 | 1.80e-04 | 1.58e-04 | 1.18e-04 | ≤ 0.15 | 1.50e-01 at ss_3v0 |
| φ2 settling error (LSB) | 0.0127 | 0.0116 | 0.0538 | 0.0503 | 0.0012 | 0.0010 | ≤ 0.3 | 0.2462 at ss_3v0 |
| input noise (µV) | 115.0 | 115.0 | 126.4 | 126.4 | 100.6 | 100.6 | ≤ 200 | 73.6 at ss_3v6 |
|   switches | 67.0 | 66.9 | 73.1 | 73.1 | 59.0 | 59.0 |  |  |
|   OTA, φ1 sample | 75.9 | 75.9 | 83.7 | 83.7 | 66.0 | 66.0 |  |  |
|   OTA, φ2 hold | 54.6 | 54.8 | 60.1 | 60.3 | 47.6 | 47.8 |  |  |
| offset σ (mV) | 1.470 | 1.471 | 1.491 | 1.492 | 1.446 | 1.447 | ≤ 1.5 | 0.008 at ss_3v6 |
| supply current (mA) | 0.783 | 0.792 | 0.784 | 0.794 | 0.780 | 0.788 | ≤ 2.5 | 1.706 at ss_3v6 |
| sources and sinks above vdsat (V) | 0.148 | 0.154 | 0.153 | 0.162 | 0.138 | 0.142 | ≥ 0.15 | 0.003 at ss_3v0 |
| output devices above vdsat at the swing ends (V) | 0.190 | 0.139 | 0.098 | 0.038 | 0.297 | 0.254 | ≥ 0 | 0.038 at ss_3v6 |
| CMFB charge step of the output common mode, end of either phase (mV) | 3.1 | 3.0 | 4.2 | 0.4 | 1.3 | 5.7 | ≤ 10 | 4.3 at ff_3v6 |
|   end of φ1 | -3.1 | 3.0 | -4.2 | 0.4 | -1.3 | 5.7 |  |  |
|   end of φ2 | -0.2 | 0.5 | 0.1 | -0.2 | -0.1 | 1.6 |  |  |
| output common mode from VCM, end of either phase (mV) | 3.4 | 2.9 | 2.4 | 0.7 | 4.8 | 4.7 | ≤ 20 | 15.2 at ff_3v0 |
|   of it, the CMFB reference's error | -0.3 | -3.4 | 2.4 | -0.5 | -3.5 | -6.2 |  |  |
| GBW into Ceff (MHz) | 86.0 | 86.7 | 72.5 | 73.1 | 108.7 | 109.6 |  |  |
| folding-node pole (MHz) | 836 | 861 | 732 | 760 | 984 | 1012 |  |  |
| booster BP unity gain (MHz) | 100 | 103 | 85 | 87 | 124 | 128 |  |  |
| booster BN unity gain (MHz) | 85 | 87 | 77 | 78 | 100 | 102 |  |  |
| Cp, summing node (pF) | 0.353 | 0.349 | 0.351 | 0.348 | 0.354 | 0.348 |  |  |
| DC gain with both booster tails halved (dB) | 51.5 | 117.6 | 48.5 | 114.8 | 55.9 | 120.8 | | |

The residue and output common-mode figures of this table are the sizer's model. A clocked ngspice transient of an MDAC built around this `ota` gives several times more residue error, most of it in φ2 after a large DAC step. In ngspice the CMFB reference alone puts the output common mode at ss_3v6 many times further from VCM than the model does, and the clocked transient ends both phases there past the sizer's 20 mV row. Both were run on the record of commit 05a7b86, outside CI, and are not committed.

With both booster tails halved, the sizer has each booster's fixed sinks take more than its branches carry at 3.0 V, so that its CMFB loses control and the predicted gain falls to 48.5 dB to 55.9 dB there, below the 72.25 dB row. At 3.6 V it stays at 114.8 dB to 120.8 dB. ngspice does not bear this out: the netlist with both tails halved, in the `booster_tail_halved_predict` run of `signoff run`'s faults check at commit ba14151, gave 106.9 dB to 121.4 dB at 10 Hz at the centre of the swing. So on this design the `dc_gain` row would not catch the `booster_tail_halved` fault once the `ota_dc` bench exists, and the sizer's halved-tail figure reads far low. The design was not changed to bring either about.

## Devices

The operating point is at ss_3v0, the corner of the headroom rule. W is the whole width of one device, and count is the number of devices of that size.

| device | kind | count | W (µm) | L (µm) | fingers | ID (µA) | gm/ID (S/A) | VDS (V) | VDS − VDSAT (V) |
|---|---|---|---|---|---|---|---|---|---|
| in | nfet | 2 | 87.03 | 1 | 9 | 97.9 | 11.1 | 1.987 | 1.841 |
| tail | nfet | 1 | 115.80 | 2 | 20 | 195.9 | 6.0 | 0.448 | 0.212 |
| src | pfet | 2 | 129.40 | 2 | 20 | 193.1 | 4.1 | 0.564 | 0.179 |
| pcas | pfet | 2 | 133.56 | 0.5 | 14 | 95.1 | 12.4 | 0.936 | 0.798 |
| ncas | nfet | 2 | 84.06 | 0.8 | 9 | 95.1 | 12.3 | 0.821 | 0.692 |
| sink | nfet | 2 | 24.33 | 4 | 3 | 95.1 | 2.8 | 0.679 | 0.156 |
| bp_in | nfet | 2 | 6.08 | 1.5 | 1 | 20.0 | 5.5 | 1.432 | 1.135 |
| bp_tail | nfet | 1 | 23.16 | 2 | 4 | 40.0 | 6.1 | 1.016 | 0.780 |
| bp_src | pfet | 2 | 25.88 | 2 | 4 | 38.6 | 4.1 | 0.552 | 0.166 |
| bp_pcas | pfet | 2 | 26.70 | 0.5 | 3 | 18.6 | 12.5 | 1.141 | 1.008 |
| bp_ncas | nfet | 2 | 16.82 | 0.8 | 2 | 18.6 | 12.3 | 0.616 | 0.486 |
| bn_in | pfet | 2 | 17.96 | 1.5 | 2 | 19.7 | 6.0 | 1.476 | 1.169 |
| bn_tail | pfet | 1 | 25.88 | 2 | 4 | 39.3 | 4.1 | 0.831 | 0.445 |
| bn_ncas | nfet | 2 | 16.82 | 0.8 | 2 | 19.3 | 12.3 | 1.082 | 0.954 |
| bn_pcas | pfet | 2 | 26.70 | 0.5 | 3 | 19.3 | 12.1 | 0.686 | 0.544 |
| bn_src | pfet | 2 | 12.94 | 2 | 2 | 19.3 | 4.1 | 0.539 | 0.153 |
| bp_sink | nfet | 2 | 5.79 | 2 | 1 | 9.9 | 6.1 | 0.691 | 0.455 |
| bp_sinkc | nfet | 2 | 5.25 | 1 | 1 | 8.6 | 9.2 | 0.691 | 0.524 |
| bp_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 8.3 | 9.0 | 1.556 | 1.385 |
| bp_cm_tail | nfet | 2 | 11.58 | 2 | 2 | 18.5 | 5.7 | 0.264 | 0.027 |
| bp_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 16.6 | 7.9 | 1.180 | 0.947 |
| bp_cm_load | pfet | 1 | 14.70 | 1 | 2 | 20.4 | 7.1 | 1.180 | 0.926 |
| bp_cm_mirror | pfet | 1 | 14.70 | 1 | 2 | 17.5 | 7.9 | 2.061 | 1.828 |
| bp_cm_ndiode | nfet | 1 | 10.50 | 1 | 2 | 17.5 | 9.2 | 0.939 | 0.772 |
| bn_sink | nfet | 2 | 11.58 | 2 | 2 | 19.9 | 6.1 | 0.693 | 0.457 |
| bn_sinkc | nfet | 2 | 10.50 | 1 | 2 | 19.0 | 8.8 | 0.693 | 0.520 |
| bn_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 9.2 | 8.8 | 1.198 | 1.015 |
| bn_cm_tail | nfet | 2 | 11.58 | 2 | 2 | 19.8 | 6.1 | 0.609 | 0.373 |
| bn_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 18.4 | 7.5 | 1.193 | 0.950 |
| bn_cm_load | pfet | 1 | 14.70 | 1 | 2 | 21.2 | 7.0 | 1.193 | 0.933 |
| bn_cm_mirror | pfet | 1 | 29.40 | 1 | 4 | 38.7 | 7.5 | 2.051 | 1.808 |
| bn_cm_ndiode | nfet | 1 | 21.00 | 1 | 4 | 38.7 | 8.8 | 0.949 | 0.776 |
| b_ref | nfet | 1 | 5.79 | 2 | 1 | 10.0 | 6.1 | 1.043 | 0.807 |
| b_pleg | nfet | 1 | 5.79 | 2 | 1 | 10.1 | 6.1 | 1.600 | 1.364 |
| b_pdiode | pfet | 1 | 6.47 | 2 | 1 | 10.1 | 4.1 | 1.400 | 1.014 |
| b_cmleg | pfet | 1 | 19.41 | 2 | 3 | 30.4 | 4.1 | 1.600 | 1.215 |
| b_cmref | nfet | 1 | 7.63 | 4 | 1 | 30.4 | 2.8 | 1.400 | 0.879 |
| b_gnref | nfet | 1 | 5.21 | 4 | 1 | 49.9 | 1.8 | 1.793 | 0.990 |
| b_gpref | pfet | 1 | 5.75 | 4 | 1 | 10.0 | 2.5 | 1.670 | 1.060 |
| b_gnleg | pfet | 1 | 32.35 | 2 | 5 | 49.9 | 4.1 | 1.207 | 0.822 |
| b_gpleg | nfet | 1 | 5.79 | 2 | 1 | 10.0 | 6.1 | 1.330 | 1.094 |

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

The sized design of commit 17a4132 gives these figures in the same runs (the test functions run once outside CI on its build):

| check | predicted | ngspice | tolerance |
|---|---|---|---|
| φ1 sample after the sign change, ss_3v0 | 0.0392 LSB | 0.0826 LSB | factor 1.5, missed (listed in `tests/misses.toml`) |
| booster BP offset to the input, ss_3v0 | 0.0202 | 0.0182 | factor 1.5 |
| booster BN offset to the input, ss_3v0 | 0.0105 | 0.0090 | factor 1.5 |
| supply current, six corners | 0.780 mA to 0.794 mA | within 0.32 % | 5 % |
| F, S, tail, VGP, VGN, CMC, six corners | | within 17.1 mV | 40 mV |

The φ1 sample misses its check on the unsafe side: ngspice samples 2.11 times worse than the model, where the design of commit 43f1c40 sampled 1.70 times worse, that of commit 1a296e4 1.52 times better and the earlier stored design 1.50 times worse. The sample model leaves out the booster dynamics during the kick, and its error moves with the design. The 0.0826 LSB of ngspice is above the 0.05 LSB share that the sizer keeps for the φ1 sample, though the residue row's 0.5 LSB still holds with the predicted φ2 errors (0.054 LSB at ss_3v0). The residue bench of the plan will judge the row in ngspice.

## Prediction check

`gomsa predict` (`make predict`, and `make check` before `signoff run`) recomputes the sizer's predictions of the sized design from the sizing record and the tables as they stand, and runs the `ota` netlist in ngspice, each run in its own folder under `build/runs/predict/` with one thread. At each of the six corners it makes five runs:

| run | network | compared with the prediction |
|---|---|---|
| centre | φ2, ideal `Cs`, `Cf` and next-stage load, a 1 GH inductor across each `Cf` and an ideal common-mode loop on CMC through a 1 GH inductor | gm of every transistor but the CMFB gates (±20 %), the gain at 10 Hz (±3 dB), the GBW (±20 %) taken as the gain times the frequency at 1 MHz |
| ±1 V | the same with a DC source in series with each inductor, so that the output sits at +1 V or −1 V differential | the gain at 10 Hz against the sizer's gain at the ends of the swing (±3 dB) |
| φ1 loop | unity gain, with the unity-gain, bottom-plate and feedback gates as thick-oxide transmission gates at the record's widths, the array to VCM | crossing (±20 %) and phase margin (±5°) of the loop gain, and the least damping of its closed-loop poles (0.5 or more) |
| φ2 loop | `Cf` through its gate, `Cs` through the bottom-plate gate to VCM, the next stage behind its gate, the unity-gain gates open | the same |

The loop gain is taken through a probe at the OTA input, a 0 V source from each summing node to its input pin and a current source into the summing node, with one AC run of voltage injection and one of current injection. The closed-loop poles are the zeros of a rational (AAA) fit of 1 + T, kept below 1 GHz, where the half circuit and ngspice agree. The fit is held to the half circuit's own poles by a test. Two more runs clock the OTA in its MDAC network for 24 periods at ss_3v0 and ff_3v6, with an input that alternates between +0.4 V and −0.4 V differential and the DAC following its sign, and the output common mode of the last period must end φ1 and φ2 within 20 mV of VCM. Every run of an operating point fails when the differential output is more than 10 mV off or the common mode more than 20 mV from VCM. The ideal elements live in these decks only. Every figure is written to `build/runs/predict/figures.txt`, and `gomsa predict` exits 1 naming each figure outside its tolerance.

In `make predict` on the build of commit 17a4132 every figure is inside its tolerance at every corner. It took 1 min 39 s on 8 cores.

| corner | φ1 crossing (MHz), sizer / ngspice | φ1 margin (deg) | φ1 damping | φ2 crossing (MHz) | φ2 margin (deg) | φ2 damping | gain at ±1 V (dB) |
|---|---|---|---|---|---|---|---|
| tt_3v0 | 65.7 / 66.5 | 86.6 / 86.3 | 0.877 / 0.883 | 37.0 / 36.6 | 87.4 / 89.2 | 0.939 / 0.911 | 128.4 / 126.6 |
| tt_3v6 | 65.9 / 66.7 | 86.1 / 85.7 | 0.870 / 0.876 | 37.4 / 36.8 | 87.5 / 88.4 | 0.933 / 0.935 | 131.7 / 129.6 |
| ss_3v0 | 55.5 / 56.5 | 86.9 / 86.6 | 0.887 / 0.879 | 31.2 / 31.0 | 87.5 / 89.4 | 0.948 / 0.868 | 124.6 / 124.1 |
| ss_3v6 | 55.7 / 56.6 | 86.4 / 85.9 | 0.882 / 0.871 | 31.5 / 31.2 | 87.6 / 88.6 | 0.944 / 0.927 | 128.9 / 127.7 |
| ff_3v0 | 83.0 / 83.2 | 86.1 / 86.0 | 0.858 / 0.880 | 46.8 / 45.9 | 87.2 / 88.8 | 0.923 / 0.924 | 130.5 / 129.1 |
| ff_3v6 | 83.4 / 83.5 | 85.7 / 85.4 | 0.849 / 0.873 | 47.3 / 46.2 | 87.3 / 88.2 | 0.914 / 0.937 | 133.5 / 131.6 |

| clocked run, last period | end of φ1 | end of φ2 |
|---|---|---|
| ss_3v0 | 1.4900 V (−10.0 mV) | 1.4931 V (−6.9 mV) |
| ff_3v6 | 1.5046 V (+4.6 mV) | 1.4998 V (−0.2 mV) |

The sizer predicts the output common mode at −1.9 mV and +2.4 mV at ss_3v0 and −0.5 mV and −4.7 mV at ff_3v6, so ngspice sits up to 9 mV lower at ss_3v0. The worst of the other figures are the gm of `bp_cm_ndiode` at 0.947 of its prediction (ss_3v6), the gain at 10 Hz 1.54 dB above it (ss_3v0), the GBW at 0.985 (ff_3v0) and the gain at the ends of the swing 2.06 dB below it (tt_3v6). The sizer's φ1 and φ2 figures here are at VCM, where the runs put the switches. The phase-margin row takes the least over the ends of the swing as well, 84.2° at ff_3v0.

`make predict` judges stage 1 only. We ran `gomsa predict` once outside CI on the stage-2 record of 17a4132, with its own netlist rendered by `gomsa netlist --sizing build/sizing/stage2.json`, and every figure was inside its tolerance too: the worst gm ratio 0.944 (`bp_in`, ff_3v6), the gain 1.63 dB above the prediction at ss_3v0, the GBW ratio 0.960 at ff_3v0, the φ2 crossing ratio 0.966 at ff_3v6, margins within 1.8°, and the output common mode within 6 mV of VCM. Its least damping in ngspice was 0.551 in φ2 at ss_3v0, where the half circuit gives 0.731, so the stage-2 design keeps little room above the 0.5 rule.

Three planted faults check it, each a patch in `tests/faults/` that signoff applies to a copy. `ss_read_as_ff` makes the lookup read the ss table for ff (design review, finding 7). `booster_tail_halved_predict` halves each booster's tail in the one function that turns the sizing record into booster sizes, which the netlist renders again (finding 6). `cmfb_caps_tenth` draws both CMFB capacitors of the netlist at a tenth of the record's (design review, S9). At commit 1a296e4, under the first the predicted NMOS gm at ff moved by 1.36 to 1.53 times and fell outside its tolerance, and under the second the boosters lost their common mode and the operating-point guard failed first, with the output common mode at 0.52 V. On the design of commit 17a4132 the second no longer trips the guard: 32 to 34 figures a corner leave their tolerance, among them the gm of the boosters' devices, the gain at 10 Hz by 10 dB to 18 dB, the damping in ngspice (0.09 in φ1 at ff_3v0 and in φ2 at ss_3v6) and the common mode of the clocked run at ss_3v0 (61 mV low at the end of φ1). On the design of commit 8fe0694, with its 50 fF capacitors, the third (run on a copy outside signoff) left the output common mode at 1.84 V and 2.81 V at the end of φ1 at ss_3v0 and ff_3v6, where the other figures of `gomsa predict` all passed. The `faults` check of `signoff run` repeats all three on every landing.

## What the model leaves out

- The φ1 and φ2 transients integrate the OTA as one transconductor, without its boosters. The loop gains and the closed-loop poles of the half circuit hold the boosters, and the placement rows keep each booster's unity-gain frequency above the faster loop crossing and below the pole of the node it holds, where the doublets settle quickly.
- The half circuit lumps each switch into its on-resistance at one level with half of its capacitance on each side. Above about 400 MHz ngspice's loop gain lags the half circuit's, 20° at 1 GHz and 45° at 2 GHz (the loop runs of this change on the record of commit 8fe0694, once outside CI), and in φ2 its least damping is 0.87 to 0.94 where the half circuit gives 0.91 to 0.95 at VCM (`make predict` at 17a4132). The margins agree within 1.9° and the crossings within 2.3 %, and the damping rule holds in ngspice. On a design of this change that was not kept (a study of the working tree after commit 87e149c, outside CI), the φ2 damping was 0.58 in ngspice against 0.70 in the half circuit at ss_3v0, and the stage-2 design of commit 17a4132 gave 0.551 against 0.731 at ss_3v0, so the half circuit may read the φ2 damping high by 0.1 to 0.2.
- The CMFB model takes CMC as held by the CM loop at every instant but the gates' edges, and leaves out the loop's own settling inside a phase. It reads the reference's error from the bias chain. In a clocked run of 22 periods of the design of commit 17a4132, outside CI, ngspice put CMC 6.2 mV and 3.2 mV below VBCM at the end of φ2 at ss_3v0 and ff_3v6, against 2.4 mV above and 6.2 mV below in the bias chain, while the step of the φ1 level below the φ2 level was 3.1 mV in ngspice and 4.3 mV in the model at ss_3v0.
- The DC gain at the centre of the swing is 124.5 dB to 131.5 dB in the model, the product of the main and booster cascode gains, and ngspice gives 126.1 dB to 132.1 dB at 10 Hz in the prediction check (`make predict` at 17a4132). With both booster tails halved, each booster's fixed sinks take more than its branches carry at 3.0 V, its CMFB loses control and the least gain falls to 48.5 dB to 55.9 dB, below the 72.25 dB row. The `ota_dc` bench on the extracted netlist will judge the row and the fault's second entry.
- `Cp` from the sizer's devices is about 0.35 pF, against the planner's planning input of 0.3 pF. The noise row still holds with it, and the planner is not run again with the sizer's figure.
- The φ1 and φ2 windows take the clock edges as fractions of the period. Stage 2 samples while stage 1 amplifies, so its edges really come from the converter's clock generator, and at the same fractions its φ1 window is slightly short and its φ2 window slightly long.
- The mismatch coefficients are the kit's `sw_mm_vth0` of each device. The 200 pairs of the second review give 8.28 mV·µm for the NMOS, against the kit's 8.2 mV·µm.
