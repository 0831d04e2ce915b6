# Sizer

`gomsa size specs/stage1.toml` sizes the whole `ota` cell by the gm/ID method and writes `build/sizing/stage1.json`, with the sizes, the mirror ratios, the node voltages and the predicted figures at every corner. `gomsa netlist ota` renders the subcircuit from that record. A copy of the record is committed as `designs/stage1/sizes.json`, and signoff's `rebuilt` check holds it to the one that `make` builds. `specs/stage2.toml` sizes stage 2 in the same way into `build/sizing/stage2.json`, committed as `designs/stage2/sizes.json`. The figures below come from `make` at commit 1a296e4, unless a paragraph names another run.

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
| sources and sinks | the lowest gm/ID whose vdsat is 50 mV inside the room that the φ1 excursion (1.3 times the swing), the headroom and the cascode leave, and the shortest length that holds 20 % (sources) or 15 % (sinks) of the offset variance |
| NMOS mirrors | the lowest gm/ID whose vdsat is at most 0.2 V, the room of the booster CMFB tails |
| boosters | the least tail whose input pairs at gm/ID 10 put both boosters 1.4 times above the faster loop crossing, with 1.3 times the cascode gate as their load; each branch a quarter of the tail |
| switches | unity-gain and bottom-plate switches 20 % of τ1 each, the feedback switch 25 % of τ2 |

For stage 1 this gives τ1 = 3.48 ns, τ2 = 5.28 ns, `gm1` = 1.69 mS (φ1 binds), a 280 µA tail with the pair at gm/ID 14.5 and 0.8 µm, branches of 140 µA, 0.5 µm cascodes and boosters, sources and sinks at gm/ID 4 and 2 µm, booster tails of 60 µA and switches of 38, 60 and 23 µm. These are the `start.construction` figures of the record. Evaluated once outside CI at commit 55d1a78 (`search.Evaluation.run` on the record's start design), this start misses only the common-mode margin of booster BN (52° against the 63° that the search keeps) and the bias headroom at ss_3v0, where one bias device sits 3 mV short of its saturation voltage. It draws 0.97 mA to 0.99 mA over the corners.

### The search

A seeded local search (seed and run count from the specification, 600 runs, one process) moves the lengths, inversion levels, currents, extra headroom and switch widths from the start. Each variable takes the values of its own grid: the table lengths, gm/ID in steps of 0.5 S/A, whole units of IBIAS and 1 µm of switch width. Every variable moves first by two steps and then by one, in an order drawn from the seed. When no single step helps, pairs of variables move one step each, each pair once, until one helps.

A design that meets every row with its margin at every corner ranks by its supply current. Otherwise it ranks by its row violations summed over all corners, and a design that cannot be sized ranks below both. A move is kept only when it ranks above the incumbent over every corner. To save time a run is dropped at the first corner after which it can no longer rank above the incumbent, because its summed violation and its greatest current can only grow with more corners. The corners that dropped most runs go first. The decision is therefore the one that a run of every corner would give, and the worst corner steers the search.

Every point of the space can be sized:

- A one-unit mirror narrower than a 5 µm finger takes the shortest longer grid length at which it is a finger wide, and at 4 µm it is widened to a finger. The unit sets every mirror of its kind, so the ratios hold.
- The CMFB reference diode is a replica of the sinks on as many units of IBIAS as keep it a finger wide, with its leg on as many.
- Any other device narrower than a finger is widened to one, and its inversion level follows.
- Each booster branch carries at least two units, so that its fixed and controlled sinks both exist.

A design that still fails (a bias chain with no solution, a point off the tables) ranks below every sized design, with the reason in the record.

We ran the stage-1 search with seeds 1, 2 and 3 at commit 0a8e76e, each 600 runs on one core in about 2.5 to 3.5 minutes of wall clock with other runs on the machine. Commit 1a296e4 changes only how the record writes finger counts, and its seed-1 design is the same.

| seed | sized | met every row | kept | dropped at (runs) | supply current |
|---|---|---|---|---|---|
| 1 | 600 | 38 | 41 | ss_3v6 521, ss_3v0 31, ff_3v6 4, ff_3v0 2, tt_3v6 1 | 0.804 mA |
| 2 | 600 | 47 | 55 | ss_3v6 487, ss_3v0 36, ff_3v0 11, ff_3v6 9, tt_3v0 1, tt_3v6 1 | 0.824 mA |
| 3 | 600 | 36 | 43 | ss_3v6 534, ff_3v6 12, ff_3v0 4, tt_3v0 4, tt_3v6 2, ss_3v0 1 | 0.824 mA |

Every run could be sized. Once a design meets every row, most runs are dropped at ss_3v6, the corner of the greatest current. The three seeds end within 2.5 % of each other, and seed 1 is the committed design. Seed 1 reached 0.824 mA after about 200 runs and 0.804 mA after about 400, seed 2 its 0.824 mA after about 450, and seed 3 was still improving at its last runs, so more runs could still lower the current somewhat. Stage 2 (`specs/stage2.toml`, its own rows for a 9-bit back end) sizes the same way, with 600 runs sized, 48 that met every row and 0.418 mA.

The sizer replaced Optuna's TPE sampler, which started from a design stored in the code. In 600 trials TPE found no feasible design besides that start, because most of its points could not be sized and nearly every trial stopped at ss_3v0, so it never saw the corners where the rows failed.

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

## Predicted figures

This table and the device table below are printed by `scripts/sizing_tables.py` from the sizing record.

| figure | tt_3v0 | tt_3v6 | ss_3v0 | ss_3v6 | ff_3v0 | ff_3v6 | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| DC gain, least over ±1 V (dB) | 125.5 | 127.8 | 124.0 | 126.4 | 128.3 | 130.8 | ≥ 72.25 | 51.8 at ss_3v0 |
| phase margin, lesser loop (deg) | 86.0 | 84.8 | 86.1 | 85.2 | 85.8 | 84.3 | ≥ 60 | 24.3 at ff_3v6 |
| φ1 loop crossing (MHz) | 64.6 | 63.8 | 54.9 | 54.3 | 81.2 | 80.2 |  |  |
| φ2 loop crossing (MHz) | 42.9 | 43.3 | 36.4 | 36.7 | 54.1 | 54.6 |  |  |
| residue error, sum of shares (LSB) | 0.0127 | 0.0060 | 0.0556 | 0.0304 | 0.0013 | 0.0005 | ≤ 0.5 | 0.4444 at ss_3v0 |
| φ1 sample after a sign change (LSB) | 0.0104 | 0.0042 | 0.0445 | 0.0213 | 0.0009 | 0.0003 | ≤ 0.05 | 0.0055 at ss_3v0 |
| φ1 output excursion (V) | 0.580 | 0.621 | 0.565 | 0.611 | 0.595 | 0.630 |  |  |
| φ2 static error (LSB) | 3.34e-04 | 2.64e-04 | 3.90e-04 | 3.06e-04 | 2.49e-04 | 1.90e-04 | ≤ 0.15 | 1.50e-01 at ss_3v0 |
| φ2 settling error (LSB) | 0.0019 | 0.0015 | 0.0107 | 0.0089 | 0.0001 | 0.0001 | ≤ 0.3 | 0.2893 at ss_3v0 |
| input noise (µV) | 142.4 | 142.6 | 157.1 | 157.3 | 123.8 | 124.0 | ≤ 200 | 42.7 at ss_3v6 |
|   switches | 72.0 | 72.0 | 78.6 | 78.5 | 63.6 | 63.5 |  |  |
|   OTA, φ1 sample | 94.9 | 95.0 | 105.3 | 105.3 | 82.0 | 82.0 |  |  |
|   OTA, φ2 hold | 78.0 | 78.3 | 86.2 | 86.6 | 67.6 | 67.9 |  |  |
| offset σ (mV) | 1.266 | 1.268 | 1.320 | 1.322 | 1.202 | 1.204 | ≤ 1.5 | 0.178 at ss_3v6 |
| supply current (mA) | 0.791 | 0.800 | 0.796 | 0.804 | 0.782 | 0.792 | ≤ 2.5 | 1.696 at ss_3v6 |
| sources and sinks above vdsat (V) | 0.152 | 0.158 | 0.158 | 0.164 | 0.143 | 0.148 | ≥ 0.15 | 0.008 at ss_3v0 |
| output devices above vdsat at the swing ends (V) | 0.372 | 0.319 | 0.318 | 0.258 | 0.441 | 0.397 | ≥ 0 | 0.258 at ss_3v6 |
| GBW into Ceff (MHz) | 115.7 | 116.7 | 97.8 | 98.7 | 146.3 | 147.8 |  |  |
| folding-node pole (MHz) | 480 | 488 | 416 | 424 | 575 | 590 |  |  |
| booster BP unity gain (MHz) | 79 | 81 | 67 | 69 | 99 | 102 |  |  |
| booster BN unity gain (MHz) | 114 | 116 | 103 | 104 | 133 | 136 |  |  |
| Cp, summing node (pF) | 0.746 | 0.741 | 0.738 | 0.734 | 0.754 | 0.748 |  |  |
| DC gain with both booster tails halved (dB) | 66.5 | 68.7 | 66.0 | 68.3 | 68.4 | 70.4 | | |

With both booster tails halved, each booster's fixed sinks take more than its branches carry and its CMFB loses control, so the predicted gain falls to 66.0 dB to 70.4 dB, below the 72.25 dB row at every corner. The `dc_gain` row may therefore catch the `booster_tail_halved` fault once the `ota_dc` bench exists. The design was not changed to bring this about.

## Devices

The operating point is at ss_3v0, the corner of the headroom rule. W is the whole width of one device, and count is the number of devices of that size.

| device | kind | count | W (µm) | L (µm) | fingers | ID (µA) | gm/ID (S/A) | VDS (V) | VDS − VDSAT (V) |
|---|---|---|---|---|---|---|---|---|---|
| in | nfet | 2 | 169.66 | 1.5 | 17 | 98.1 | 11.6 | 2.099 | 1.963 |
| tail | nfet | 1 | 115.80 | 2 | 20 | 196.1 | 6.0 | 0.461 | 0.225 |
| src | pfet | 2 | 288.96 | 1.5 | 42 | 199.9 | 7.3 | 0.441 | 0.204 |
| pcas | pfet | 2 | 245.75 | 0.6 | 25 | 101.9 | 13.4 | 1.059 | 0.940 |
| ncas | nfet | 2 | 107.91 | 0.6 | 11 | 101.9 | 13.8 | 0.991 | 0.892 |
| sink | nfet | 2 | 63.07 | 4 | 7 | 101.9 | 4.4 | 0.509 | 0.166 |
| bp_in | nfet | 2 | 10.94 | 2 | 2 | 30.0 | 5.1 | 1.509 | 1.191 |
| bp_tail | nfet | 1 | 34.74 | 2 | 6 | 60.0 | 6.1 | 1.091 | 0.855 |
| bp_src | pfet | 2 | 68.80 | 1.5 | 10 | 47.3 | 7.3 | 0.400 | 0.163 |
| bp_pcas | pfet | 2 | 44.65 | 0.6 | 5 | 17.3 | 13.5 | 1.136 | 1.021 |
| bp_ncas | nfet | 2 | 19.62 | 0.6 | 2 | 17.3 | 14.0 | 0.946 | 0.848 |
| bn_in | pfet | 2 | 32.88 | 2 | 4 | 29.8 | 5.5 | 1.546 | 1.223 |
| bn_tail | pfet | 1 | 82.56 | 1.5 | 12 | 59.6 | 7.4 | 0.940 | 0.704 |
| bn_ncas | nfet | 2 | 19.62 | 0.6 | 2 | 18.9 | 13.7 | 0.980 | 0.879 |
| bn_pcas | pfet | 2 | 44.65 | 0.6 | 5 | 18.9 | 13.3 | 1.113 | 0.994 |
| bn_src | pfet | 2 | 27.52 | 1.5 | 4 | 18.9 | 7.3 | 0.394 | 0.158 |
| bp_sink | nfet | 2 | 5.79 | 2 | 1 | 9.9 | 6.0 | 0.519 | 0.282 |
| bp_sinkc | nfet | 2 | 5.25 | 1 | 1 | 7.5 | 9.7 | 0.519 | 0.360 |
| bp_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 7.3 | 9.5 | 1.459 | 1.296 |
| bp_cm_tail | nfet | 2 | 11.58 | 2 | 2 | 19.4 | 5.9 | 0.377 | 0.141 |
| bp_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 14.6 | 8.4 | 1.164 | 0.944 |
| bp_cm_load | pfet | 1 | 14.70 | 1 | 2 | 24.2 | 6.5 | 1.164 | 0.889 |
| bp_cm_mirror | pfet | 1 | 14.70 | 1 | 2 | 15.4 | 8.4 | 2.074 | 1.854 |
| bp_cm_ndiode | nfet | 1 | 10.50 | 1 | 2 | 15.4 | 9.7 | 0.926 | 0.767 |
| bn_sink | nfet | 2 | 17.37 | 2 | 3 | 29.6 | 6.0 | 0.514 | 0.278 |
| bn_sinkc | nfet | 2 | 10.50 | 1 | 2 | 19.1 | 8.7 | 0.514 | 0.339 |
| bn_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 9.4 | 8.6 | 1.407 | 1.225 |
| bn_cm_tail | nfet | 2 | 11.58 | 2 | 2 | 19.5 | 6.0 | 0.398 | 0.162 |
| bn_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 18.8 | 7.4 | 1.195 | 0.950 |
| bn_cm_load | pfet | 1 | 14.70 | 1 | 2 | 20.2 | 7.2 | 1.195 | 0.942 |
| bn_cm_mirror | pfet | 1 | 29.40 | 1 | 4 | 39.5 | 7.4 | 2.048 | 1.803 |
| bn_cm_ndiode | nfet | 1 | 21.00 | 1 | 4 | 39.5 | 8.7 | 0.952 | 0.777 |
| b_ref | nfet | 1 | 5.79 | 2 | 1 | 10.0 | 6.1 | 1.043 | 0.807 |
| b_pleg | nfet | 1 | 5.79 | 2 | 1 | 10.1 | 6.1 | 1.805 | 1.568 |
| b_pdiode | pfet | 1 | 13.76 | 1.5 | 2 | 10.1 | 7.4 | 1.195 | 0.959 |
| b_cmleg | pfet | 1 | 13.76 | 1.5 | 2 | 10.4 | 7.3 | 1.826 | 1.590 |
| b_cmref | nfet | 1 | 5.74 | 4 | 1 | 10.4 | 4.3 | 1.174 | 0.816 |
| b_gnref | nfet | 1 | 5.87 | 4 | 1 | 30.6 | 2.5 | 1.502 | 0.908 |
| b_gpref | pfet | 1 | 10.28 | 4 | 2 | 10.0 | 3.6 | 1.477 | 1.020 |
| b_gnleg | pfet | 1 | 41.28 | 1.5 | 6 | 30.6 | 7.3 | 1.498 | 1.262 |
| b_gpleg | nfet | 1 | 5.79 | 2 | 1 | 10.0 | 6.1 | 1.523 | 1.287 |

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

The sized design at commit 1a296e4 agrees with ngspice in these runs:

| check | predicted | ngspice | tolerance |
|---|---|---|---|
| φ1 sample after the sign change, ss_3v0 | 0.0445 LSB | 0.0292 LSB | factor 1.5, missed (listed in `tests/misses.toml`) |
| booster BP offset to the input, ss_3v0 | 0.0242 | 0.0229 | factor 1.5 |
| booster BN offset to the input, ss_3v0 | 0.0115 | 0.0105 | factor 1.5 |
| supply current, six corners | 0.782 mA to 0.804 mA | within 0.25 % | 5 % |
| F, S, tail, VGP, VGN, CMC, six corners | | within 6.3 mV | 40 mV |

The φ1 sample misses its check on the safe side: ngspice samples 1.52 times better than the model, where the earlier stored design sampled 1.50 times worse. The sample model leaves out the booster dynamics during the kick, and its error moves with the design. With every mirror copy on its unit's fingers (S5), the nodes that sat up to 38 mV off at cbc2035 now agree within 6.3 mV.

## Prediction check

`gomsa predict` (`make predict`, and `make check` before `signoff run`) recomputes the sizer's predictions of the sized design from the sizing record and the tables as they stand, and runs the `ota` netlist in ngspice at all six corners, one run a corner, each in its own folder under `build/runs/predict/` with one thread. Each run holds the OTA in its φ2 network with ideal `Cs`, `Cf` and the next stage's load, a 1 GH inductor across each `Cf` for the DC path and an ideal common-mode loop on CMC through a 1 GH inductor. These ideal elements live in that deck only. The run fails when the differential output is more than 10 mV off or the output common mode more than 20 mV from VCM.

It compares the gm of every transistor of the OTA but the CMFB switches (±20 %), the gain at 10 Hz (±3 dB) and the GBW (±20 %), taken as the gain times the frequency at 1 MHz, on the single-pole slope below the zero that `Cf` feeds forward. The prediction of gain and GBW solves the same network in the half circuit. Every figure is written to `build/runs/predict/figures.txt`, and `gomsa predict` exits 1 naming each figure outside its tolerance.

At commit 1a296e4 every figure is inside its tolerance at every corner:

| figure | worst ratio or difference | corner |
|---|---|---|
| gm | 0.949 (`bp_cm_ndiode`) | ss_3v6 |
| gain at 10 Hz | 1.47 dB above the prediction (125.55 dB against 124.08 dB) | tt_3v0 |
| GBW | 1.008 (86.9 MHz against 86.2 MHz) | ss_3v6 |

`make predict` judges stage 1 only. We ran `gomsa predict` once outside CI on the stage-2 record of 1a296e4, with its own netlist rendered by `gomsa netlist --sizing build/sizing/stage2.json`, and every figure was inside its tolerance too: the worst gm ratio 0.950 (`bp_cm_ndiode`, ff_3v0), the gain 1.65 dB above the prediction at tt_3v0 and the GBW ratio 0.969 at ff_3v0.

Two planted faults check it, each a patch in `tests/faults/` that signoff applies to a copy. `ss_read_as_ff` makes the lookup read the ss table for ff (design review, finding 7). `booster_tail_halved_predict` halves each booster's tail in the one function that turns the sizing record into booster sizes, which the netlist renders again (finding 6). Under the first the predicted NMOS gm at ff moves by 1.36 to 1.53 times and falls outside its tolerance. Under the second the boosters lose their common mode and the operating-point guard fails first, with the output common mode at 0.52 V.

## What the model leaves out

- The φ1 and φ2 transients integrate the OTA as one transconductor, without its boosters, and the loop gains at the OTA input leave the booster doublets out. The closed-loop poles of the half circuit hold them, and the placement rows keep each booster's unity-gain frequency above the faster loop crossing and below the pole of the node it holds, where the doublets settle quickly.
- The DC gain of 124 dB to 131 dB is the product of the main and booster cascode gains in the model, and ngspice gives 123 dB to 130 dB at 10 Hz in the prediction check. With both booster tails halved, each booster's fixed sinks take more than its branches carry, its CMFB loses control and the gain falls to 66.0 dB to 70.4 dB, below the 72.25 dB row at every corner. The `ota_dc` bench on the extracted netlist will judge the row and the fault's second entry.
- `Cp` from the sizer's devices is about 0.74 pF, against the planner's planning input of 0.3 pF. The noise row still holds with it, and the planner is not run again with the sizer's figure.
- The φ1 and φ2 windows take the clock edges as fractions of the period. Stage 2 samples while stage 1 amplifies, so its edges really come from the converter's clock generator, and at the same fractions its φ1 window is slightly short and its φ2 window slightly long.
- The mismatch coefficients are the kit's `sw_mm_vth0` of each device. The 200 pairs of the second review give 8.28 mV·µm for the NMOS, against the kit's 8.2 mV·µm.
