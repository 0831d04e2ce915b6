# Gomsa

Gomsa takes the specification of a pipelined-ADC stage and returns device sizes, SPICE netlists, xschem schematics and a layout for SKY130. Its first block is the residue amplifier (MDAC) of a 1.5-bit stage of a 10-bit converter at 10 MS/s, built from `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__cap_mim_m3_1` at 3.3 V. The specification is the locked `signoff/mdac.limits.toml`.

The first three steps of the tool are in place: gm/ID tables of both thick-oxide devices at the three process corners of the specification, the planner, which turns the stage specification `specs/stage1.toml` into the stage capacitors, and the sizer, which sizes the whole `ota` cell and writes its netlist. Two cells are drawn so far. `caparray` takes its units from the plan, and `pair` takes placeholder sizes from `specs/placeholders.toml` until its generator reads the sizer's record:

| cell | contents | ports |
|---|---|---|
| `pair` | OTA input pair, two `nfet_g5v0d10v5` in common centroid (ABBA over two rows, cross-coupled), end dummies on every row, closed substrate guard ring | `D1 D2 INP INN TAIL VSS` |
| `caparray` | `Cs` and `Cf` of both sides, four MIM capacitors of equal units in common centroid with a full ring of dummy units | `SUMP SUMN BSP BFP BSN BFN VSS` |

| parameter | cell | meaning | rule |
|---|---|---|---|
| `w` | `pair` | finger width (µm) | at least 0.42 µm |
| `l` | `pair` | gate length (µm) | at least 0.5 µm, the thick-oxide minimum |
| `fingers` | `pair` | fingers per segment, four segments a device | even, so that every segment starts and ends on the shared source |
| `unit_w`, `unit_l` | `caparray` | MIM unit sides (µm) | within the kit's 2 µm to 30 µm |
| `units` | `caparray` | units per capacitor | even and at least 2, so that every capacitor has point-symmetric pairs about the array centre; the planner takes multiples of 4 |

In `caparray` the top plate (`capm`) of each capacitor faces the summing node (`SUMP`, `SUMN`) and the bottom plate (met3) the driven side. Its schematic writes every unit as its own instance, so that each draws its own mismatch.

![pair](doc/pair.png)

![caparray](doc/caparray.png)

The PNGs are written by `make png` (`scripts/layout_png.py` in `klayout -zz`) from the GDS that `make` builds.

## gm/ID tables

`gomsa tables` sweeps `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` from the kit's `libs.tech/combined/sky130.lib.spice` at each process of the locked limits file and its temperature (tt at 27 °C, ss at 85 °C, ff at -40 °C). Each device and process is one ngspice run with all lengths as separate instances, in its own folder under `build/runs/tables/` with one thread, and as many runs go at once as there are cores. The deck is the Jinja2 template `gomsa/tables/templates/sweep.spice.j2`.

| axis | values |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 µm, at W = 10 µm |
| VGS | 0 V to 3.6 V in 50 mV steps |
| VDS | 0.05 V to 0.3 V in 50 mV steps, then to 3.6 V in 100 mV steps |
| VSB | 0 V to 2.5 V in 0.25 V steps |

Each table is `build/tables/DEVICE_PROCESS.csv`, for example `build/tables/nfet_g5v0d10v5_ss.csv`. A few comment lines give the device, process, temperature and width, and the header names each column with its unit. The PMOS tables hold magnitudes, so their VGS, VDS and VSB mean VSG, VSD and VBS and every current and voltage figure is positive.

| column | meaning |
|---|---|
| `id_a` | drain current |
| `gm_s`, `gds_s`, `gmb_s` | transconductance, output conductance, body transconductance (the model's small-signal values) |
| `cgg_f` | gate capacitance with both overlaps |
| `cgs_f`, `cgd_f` | gate to source and gate to drain, each with its overlap |
| `cdb_f` | drain to bulk with the drain junction of a single-finger device (0.29 µm drain diffusion) |
| `vth_v`, `vdsat_v` | threshold and saturation voltage |

`gomsa.tables.load(device, process)` reads a table and checks it against the grid. A lookup outside the grid raises an error that names the axis and the value. It is never clamped. Direct lookups (`lookup`, `value`) interpolate linearly over log(L), VSB, VDS and VGS, in log(ID), in gm/ID, gds/ID and gmb/ID, and in the logarithm of each capacitance. The design lookups `at_gm_id` and `at_current_density` find VGS on each neighbouring grid slice and interpolate the figures at that gm/ID or current density. They return the current density, gm/gds, fT and capacitances per µm of width, and they never use gate voltages that carry less than 0.1 nA/µm.

![gm/ID charts of the NMOS at tt](doc/gmid_nfet_g5v0d10v5.png)

The charts of both devices are written by `make png` (`gomsa tables-plot`). Three limits of the tables came out of the tests and of `make table-study` (`doc/design_review.rst`, table findings, with the runs that gave each figure):

- Between grid lengths below 1 µm, the kit's length bins make interpolation coarse. The sizer takes its lengths from the grid.
- Fingers narrower than about 5 µm are not described by the width-scaled 10 µm table. At 0.8 µm, gm is up to 11 % below it.
- At ff and -40 °C the NMOS has a gm/ID plateau of 22 S/A to 23.5 S/A below threshold with a small hump, so a target gm/ID there can have more than one gate voltage. The design lookups take the highest.

## Planner

`gomsa plan specs/stage1.toml` recomputes the power model of "A Low-Voltage Low-Power 10-Bit 200 MS/s Pipelined ADC in 90 nm CMOS" (Sec. 2.1, Eq. 1 to 3) for both configurations of its Fig. 1(b), finds the optimum scaling factor δ of each, and chooses stage-1 `Cs = Cf` from the noise target and the matching of the MIM units. The MIM density, corner spread and mismatch are read from the kit's model files. The plan goes to `build/plan/stage1.json`, and with `--chart doc/planner_power.png`, as `make` gives it, the chart of P(δ) goes to that file. `gomsa plan specs/stage2.toml` plans stage 2 from the stage-1 plan of the same converter into `build/plan/stage2.json`, and `make` runs it too.

| figure | value |
|---|---|
| optimum δ, configuration 1 (stage 2 scaled by δ) | 0.2776, the one chosen |
| optimum δ, configuration 2 (stage 2 equal to stage 1) | 0.2985 |
| `Cs = Cf` | 1.076 pF, 8 units of 8.05 µm × 8.05 µm per capacitor |
| input-referred noise at 85 °C and the low MIM corner | 169.2 µV (switches 78.3, OTA φ1 sample 90.4, OTA φ2 hold 119.7), target 170 µV |
| 3σ gain error from unit mismatch | 0.031 %, row 0.1 % |
| next-stage load per side | 0.677 pF |

The figures are from `make` at commit d180923. `doc/planner.md` gives the model, the kit figures, the next-stage load and how the choice moves with the planning inputs that the sizer will replace.

![P(δ) of both configurations](doc/planner_power.png)

## Sizer

`gomsa size specs/stage1.toml` sizes the gain-boosted folded cascode with its two boosters, their common-mode loops, the bias, the switched-capacitor CMFB with its capacitors and gates, and the `mdac_sc` switches in the OTA's loops, by the gm/ID method. It builds a first design from the specification, the plan and the tables, solves the bias chain and predicts every figure at all six corners. Both loops come from the differential half circuit through a probe at the OTA input, with the switches at VCM and at the ends of the swing, and the output common mode at the end of each phase from the charge that the CMFB's gates leave on its capacitors. An Optuna study then looks for the least supply current that meets every row with margin (seed 1, 600 trials, one process, about 5 minutes). The constructed start is its first trial, a seeded local search is its sampler, and a pruner drops a trial at the first corner after which it can no longer beat the best one. The summed row violation is the study's constraint, so Optuna's best trial is the design of the record. The search box follows from the specification, the plan and the tables (the table grid, the supply row, the supply, the finger rule and the capacitors that a switch drives), and the record names every edge of the box that its design touches. The phase windows follow from the sample rate and the clock edges of the specification. It writes `build/sizing/stage1.json`, which `gomsa netlist ota` renders into `build/netlist/ota.spice`, and keeps the study in `build/sizing/stage1.db` (SQLite). `gomsa size --resume` continues a stopped study to the same record that an uninterrupted one reaches, and refuses a study file of another specification, plan, seed or sampler. `--chart PATH` draws Optuna's optimization history, and `make` draws the stage-1 chart into `doc/sizing_history.png`. `--sampler tpe` and `--sampler cmaes` run Optuna's TPE and CMA-ES samplers instead, for comparison. When no design meets every row it still writes the record of the best one, names each missed row with its figure, corner and limit, and exits 1. `gomsa size specs/stage2.toml --plan build/plan/stage2.json` sizes stage 2 the same way, against the project's own rows for a 9-bit back end in `specs/stage2.limits.toml`. `designs/stage1/sizes.json` and `designs/stage2/sizes.json` are the committed copies, held to the built ones by signoff's `rebuilt` check.

| figure, worst corner | stage 1 | row | stage 2 | its own row |
|---|---|---|---|---|
| DC gain, least over ±1 V | 124.6 dB | ≥ 72.25 dB | 115.7 dB | ≥ 66.23 dB |
| phase margin, least of the φ1 and φ2 loops over the swing | 84.2° | ≥ 60° | 76.0° | ≥ 60° |
| least damping of the closed-loop poles | 0.84 | ≥ 0.5 | 0.55 | ≥ 0.5 |
| residue error (φ1 sample, φ2 static, φ2 settling) | 0.093 LSB | ≤ 0.5 LSB | 0.121 LSB | ≤ 0.5 LSB of 9 bits |
| input noise at 85 °C | 126.4 µV | ≤ 200 µV | 270.7 µV | ≤ 400 µV |
| offset σ | 1.49 mV | 1.5 mV (6 mV 3σ) | 2.85 mV | 3 mV (12 mV 3σ) |
| supply current | 0.794 mA | ≤ 2.5 mA | 0.505 mA | ≤ 2.5 mA |
| output common mode from VCM, end of either phase | 4.8 mV | ≤ 20 mV | 7.9 mV | ≤ 20 mV |

The figures are from `make` at commit 17a4132. `doc/sizing.md` gives every figure at every corner, how the start is built, the search box, the study and its statistics for three seeds, the comparison with Optuna's TPE and CMA-ES samplers, the devices and the checks of the netlist in ngspice.

The residue and output common-mode figures are the sizer's model. A clocked ngspice transient of an MDAC built around the stage-1 `ota` gives several times more residue error, most of it in φ2 after a large DAC step. In ngspice the CMFB reference alone puts the stage-1 output common mode at ss_3v6 many times further from VCM than the model does, and the clocked transient ends both phases there past the sizer's 20 mV row. Every figure assumes exactly 10 µA into IBIAS. A bias 10 % low already fails the residue row at ss_3v0. These ngspice runs were made on the record of commit 05a7b86, outside CI, and are not committed.

![optimization history of the stage-1 study](doc/sizing_history.png)

`gomsa predict` (`make predict`, which `make check` runs before `signoff run`) recomputes the predictions from the sizing record and the tables as they stand and runs the `ota` netlist in ngspice at all six corners. In its φ2 network it compares the gm of every transistor (±20 %), the gain at 10 Hz at the centre and at both ends of the ±1 V differential swing (±3 dB) and the GBW (±20 %). In its φ1 and φ2 networks with thick-oxide transmission gates it compares each loop's crossing (±20 %) and phase margin (±5°) through a probe at the OTA input, and holds the least damping of the closed-loop poles, fitted to the loop gain, to 0.5. Clocked in its MDAC network for 24 periods at ss_3v0 and ff_3v6, the output common mode must end both phases within 20 mV of VCM. It exits 1 naming each figure outside its tolerance. Three planted faults, `ss_read_as_ff`, `booster_tail_halved_predict` and `cmfb_caps_tenth`, are patches in `tests/faults/` that signoff applies to a copy, and each must make it fail.

`gomsa size specs/stage1.toml --topology ota_ab` sizes the rival of the folded cascode, the reference paper's two-stage class A/AB amplifier with hybrid-cascode compensation, by the same method, for the same MDAC, loads, corners and rows. Four rows of its own hold the difference of its class AB halves inside the range of the output CMFB's devices from both sides, every common-mode pole in the left half-plane, and the output common mode against the model's own errors. It writes `build/sizing/stage1_ab.json`, which `gomsa netlist ota_ab` renders, and `designs/stage1/sizes_ab.json` is its committed copy. `make` also runs the same study from seed 2 into `build/sizing/seed2/`. `gomsa predict --topology ota_ab` checks gm, gain, GBW, the class AB currents, the output common mode, both loops and the common-mode poles in ngspice. `doc/two_stage.md` compares both amplifiers. `ota_ab` is not drawn and not signed off.

## Commands

    make          # creates .venv with the dependencies, builds the gm/ID tables, plans, sizes, writes netlists and layouts
    make check    # unit tests, make predict, then signoff run signoff/mdac.toml

`.ci/run` runs both on a clean clone and prints `signoff/pending` at the end. The package runs from the checkout as `.venv/bin/python -m gomsa`, for example `.venv/bin/python -m gomsa layout --sizes specs/placeholders.toml pair`, which writes `build/gds/pair.gds`. `gomsa netlist` writes the matching subcircuit to `build/netlist/`. Both read the same sizes file and the same plan (`--plan`, `build/plan/stage1.json` by default), so the LVS schematic and the layout never come from different numbers.

Every `gomsa` command runs on pinned arithmetic, so that a sizing record rebuilds byte for byte on any x86-64 machine. numpy, OpenBLAS and glibc's libm each pick their machine code by the CPU, and the last digits that this moves can send a 600-trial study down another path. Before the pin, a clean-clone `.ci/run` of commit 7f4c911 on an 8-core AMD EPYC without AVX-512 failed signoff's `rebuilt` check: the `ota_ab` study kept another design than the committed record, and both `ota` records differed in their last digits. Unless the environment already sets them, a command disables numpy's run-time dispatch (`NPY_DISABLE_CPU_FEATURES`, numpy 2.4's own names), runs numpy's and scipy's OpenBLAS on one thread with their Nehalem kernels (`OPENBLAS_CORETYPE`, `OPENBLAS_NUM_THREADS`), and masks the FMA, FMA4, AVX and AVX2 builds of libm (`GLIBC_TUNABLES`). glibc reads that setting only when a program starts, so the command starts itself again, and the ngspice runs that it starts inherit the same names. Nehalem and numpy's baseline need only x86-64-v2, which numpy 2.4 needs anyway. `gomsa size` and `gomsa tables` print what numpy and OpenBLAS report. `make check` runs pytest on the same names through `python -m gomsa.arithmetic`. The committed records are the pinned ones; the pin left both `ota` designs as they were and gave `ota_ab` a new one.

`make review2` runs the two behavioural and Monte Carlo studies of `doc/studies/review2.md` outside CI, `make table-study` runs the study of the tables in `doc/studies/tables.md`, `make plan-study` the sensitivity table of `doc/planner.md`, and `make sampler-study` the comparison of the study's samplers in `doc/sizing.md`.

The unit tests compare the tables with fresh ngspice runs. A test case that fails stays in, listed with its figure and reason in `tests/misses.toml`. pytest marks it as an expected failure and prints the list, and it fails CI once it passes, so that its entry is removed.

## Sign-off

The project's sign-off is the machine's `signoff` command, run on `signoff/mdac.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not built or not met yet, each row with its reason. The files under `signoff/` that end in `.limits.toml` are locked copies and are never edited here.

## Tools

| tool | use |
|---|---|
| `signoff` | sign-off: KLayout and Magic DRC, Magic and netgen LVS, extraction, benches |
| Python 3.11 | the `gomsa` package, in `.venv` |
| NumPy, SciPy | table interpolation, the planner's bracketed minimiser (`scipy.optimize.minimize_scalar`), the sizer's transients (`scipy.integrate.solve_ivp`) and closed-loop poles (`scipy.linalg.eigvals`) |
| SymPy | the tests' own evaluation of Eq. 2 and Eq. 3 |
| Optuna | the sizer's study: sampler and pruner interfaces, constraints, SQLite storage through SQLAlchemy, the history chart, and the TPE and CMA-ES samplers (CMA-ES through `cmaes`) of the comparison |
| laygo2 | placement and routing grids, templates and placement of the layout generators |
| klayout (Python module and program) | GDS writing, layout read-back in tests, PNG views |
| ngspice | the gm/ID sweeps of `gomsa tables`, the tests' checks of the tables and of the MIM model, and the benches run by `signoff` |
| Magic, netgen | run by `signoff` |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, DRC decks, technology files |

laygo2 is used for the technology (grids, templates, vias) and for placing and routing the cells. Its own GDS writer needs gdspy and drops the pins of nested templates, so the finished laygo2 design is flattened and written with `klayout.db` instead (`gomsa/layout/export.py`).

Every template of the technology is our own drawing. No cell of the kit is copied.
