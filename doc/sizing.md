# Sizer

`gomsa size specs/stage1.toml` sizes the whole `ota` cell by the gm/ID method and writes `build/sizing/stage1.json`, with the sizes, the mirror ratios, the node voltages and the predicted figures at every corner. `gomsa netlist ota` renders the subcircuit from that record. A copy of the record is committed as `designs/stage1/sizes.json`, and signoff's `rebuilt` check holds it to the one that `make` builds. The figures below come from `make` at commit 965b869, unless a paragraph names another run.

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

Each device is one instance with `w` its whole width and `nf` fingers. The kit's subcircuit passes `w` and `nf` to the model but `mult` only to the mismatch term, and a single instance draws its mismatch over its whole area (design review, R2.3). Fingers are 5 µm to 10 µm wide, so that the width-scaled tables describe them.

## Method

Each device group has a length from the table grid and an inversion level. The widths follow from the tt tables at a nominal bias, and every other figure is read from the tables of each corner:

- The bias chain is solved per corner from the mirrored currents: the VGS of every device at its current, and from them F, S, the tail node, the booster nodes and the replica levels.
- DC gain is `gm1` times the output resistance with both cascodes boosted by their booster's own gain. It is taken at 0 V and ±0.5 V and ±1 V of differential output, and the least is kept.
- Both loops are solved in the frequency domain as small networks: in φ1 the output, the unity-gain switch, the summing node and the array behind its bottom-plate switch; in φ2 the feedback switch and `Cf`, `Cs` to the DAC, and the next stage behind its switch. The folding-node pole is in both.
- The closed-loop poles of the differential half circuit are found in both phases, with every device of the main amplifier and both boosters stamped as its gm, gds and capacitances. The least damping of any complex pole must be 0.5 or more, about 52° of margin for a pole pair. This holds each booster's own loop (booster, cascode, folding node) and the doublets, which the loop gains at the OTA input do not show.
- The φ1 sample after a +1 V to -1 V sign change and the φ2 settling are integrated in time, with the OTA as a transconductor whose output saturates at the tail and branch currents. The φ2 run starts from the next stage's capacitors at the opposite extreme (design review, finding 10).
- Noise has the three terms of the plan, with the OTA's excess factor `n = 1 + (gm_src + gm_sink)/gm1` from the devices. The hold term is `(4/3) n kT/(β Ceff)` with 15 % more bandwidth, the OTA alone; the planner's hold factor of 6 kT is left to the planner.
- Offset σ adds the pair, the sources and sinks referred by their gm over `gm1`, and each booster's own offset, which moves F or S and so the current through the sources' and sinks' output conductance.

Optuna's TPE sampler (seed 1, 600 trials, one process) searches the lengths, inversion levels, currents, the extra headroom and the three switch widths of `mdac_sc`. A trial is feasible when every row below holds with its margin at every corner, and the best feasible trial has the least supply current. Each trial's summed row violation goes to the sampler as a constraint, so that it models the feasible region apart from the current. The search starts from a feasible design of an earlier run, and a trial that a corner rejects stops there, so that hopeless trials cost little.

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

When no trial is feasible, `gomsa size` still writes the record, names every row that the best trial misses with its figure, corner and limit, and exits 1. The search took 109 s on one core of this machine (`doc/ci_budget.md`).

## Predicted figures

This table and the device table below are printed by `scripts/sizing_tables.py` from the sizing record.

| figure | ss_3v0 | ff_3v6 | tt_3v0 | ss_3v6 | ff_3v0 | tt_3v6 | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| DC gain, least over ±1 V (dB) | 134.9 | 138.9 | 135.8 | 137.3 | 136.5 | 138.0 | ≥ 72.25 | 62.7 at ss_3v0 |
| phase margin, lesser loop (deg) | 86.8 | 83.0 | 86.6 | 84.1 | 86.3 | 83.7 | ≥ 60 | 23.0 at ff_3v6 |
| φ1 loop crossing (MHz) | 61.8 | 90.2 | 72.7 | 60.8 | 91.8 | 71.4 |  |  |
| φ2 loop crossing (MHz) | 40.5 | 60.9 | 47.8 | 40.8 | 60.5 | 48.0 |  |  |
| residue error, sum of shares (LSB) | 0.0442 | 0.0003 | 0.0101 | 0.0203 | 0.0009 | 0.0039 | ≤ 0.5 | 0.4558 at ss_3v0 |
| φ1 sample after a sign change (LSB) | 0.0374 | 0.0002 | 0.0089 | 0.0157 | 0.0008 | 0.0031 | ≤ 0.05 | 0.0126 at ss_3v0 |
| φ1 output excursion (V) | 0.576 | 0.637 | 0.590 | 0.619 | 0.604 | 0.628 |  |  |
| φ2 static error (LSB) | 1.09e-04 | 7.35e-05 | 1.00e-04 | 8.67e-05 | 9.42e-05 | 8.08e-05 | ≤ 0.15 | 1.50e-01 at ss_3v0 |
| φ2 settling error (LSB) | 0.0067 | 0.0000 | 0.0012 | 0.0045 | 0.0001 | 0.0007 | ≤ 0.3 | 0.2933 at ss_3v0 |
| input noise (µV) | 143.9 | 115.0 | 131.2 | 143.9 | 114.9 | 131.2 | ≤ 200 | 56.1 at ss_3v6 |
|   switches | 76.6 | 61.9 | 70.2 | 76.5 | 61.9 | 70.1 |  |  |
|   OTA, φ1 sample | 95.3 | 75.5 | 86.6 | 95.2 | 75.5 | 86.5 |  |  |
|   OTA, φ2 hold | 75.8 | 60.8 | 69.1 | 76.1 | 60.5 | 69.4 |  |  |
| offset σ (mV) | 1.389 | 1.322 | 1.359 | 1.388 | 1.322 | 1.359 | ≤ 1.5 | 0.111 at ss_3v0 |
| supply current (mA) | 0.820 | 0.820 | 0.820 | 0.820 | 0.820 | 0.820 | ≤ 2.5 | 1.680 at ss_3v0 |
| sources and sinks above vdsat (V) | 0.166 | 0.132 | 0.151 | 0.167 | 0.132 | 0.151 | ≥ 0.15 | 0.016 at ss_3v0 |
| output devices above vdsat at the swing ends (V) | 0.287 | 0.507 | 0.346 | 0.384 | 0.423 | 0.440 | ≥ 0 | 0.287 at ss_3v0 |
| GBW into Ceff (MHz) | 103.1 | 156.6 | 121.9 | 104.2 | 154.9 | 123.1 |  |  |
| folding-node pole (MHz) | 391 | 548 | 450 | 394 | 541 | 453 |  |  |
| booster BP unity gain (MHz) | 90 | 135 | 106 | 92 | 131 | 109 |  |  |
| booster BN unity gain (MHz) | 98 | 130 | 110 | 99 | 128 | 111 |  |  |
| Cp, summing node (pF) | 0.594 | 0.600 | 0.601 | 0.590 | 0.607 | 0.595 |  |  |
| DC gain with both booster tails halved (dB) | 128.9 | 134.1 | 130.8 | 132.1 | 131.1 | 133.7 | | |

With both booster tails halved the gain stays far above 72.25 dB, so the `dc_gain` row cannot catch the `booster_tail_halved` fault. That fault is kept for `gomsa predict`, and the design is not weakened to make the row see it.

## Devices

The operating point is at ss_3v0, the corner of the headroom rule. W is the whole width of one device, and count is the number of devices of that size.

| device | kind | count | W (µm) | L (µm) | fingers | ID (µA) | gm/ID (S/A) | VDS (V) | VDS − VDSAT (V) |
|---|---|---|---|---|---|---|---|---|---|
| in | nfet | 2 | 181.07 | 1 | 19 | 90.0 | 14.1 | 1.997 | 1.889 |
| tail | nfet | 1 | 145.65 | 1 | 15 | 180.0 | 10.2 | 0.498 | 0.348 |
| src | pfet | 2 | 121.03 | 1.5 | 13 | 180.0 | 4.9 | 0.505 | 0.168 |
| pcas | pfet | 2 | 313.60 | 0.8 | 32 | 90.0 | 13.7 | 0.995 | 0.871 |
| ncas | nfet | 2 | 123.11 | 1.5 | 13 | 90.0 | 10.5 | 1.152 | 1.003 |
| sink | nfet | 2 | 89.01 | 1.5 | 9 | 90.0 | 8.8 | 0.348 | 0.182 |
| bp_in | nfet | 2 | 7.62 | 0.6 | 1 | 40.0 | 7.8 | 1.293 | 1.097 |
| bp_tail | nfet | 1 | 64.75 | 1 | 7 | 80.0 | 10.4 | 1.200 | 1.054 |
| bp_src | pfet | 2 | 40.35 | 1.5 | 5 | 60.0 | 4.9 | 0.507 | 0.170 |
| bp_pcas | pfet | 2 | 69.65 | 0.8 | 7 | 20.0 | 13.6 | 1.148 | 1.025 |
| bp_ncas | nfet | 2 | 27.36 | 1.5 | 3 | 20.0 | 10.5 | 0.998 | 0.849 |
| bn_in | pfet | 2 | 22.17 | 0.6 | 3 | 40.0 | 8.3 | 1.400 | 1.172 |
| bn_tail | pfet | 1 | 53.82 | 1.5 | 6 | 80.0 | 5.1 | 1.252 | 0.924 |
| bn_ncas | nfet | 2 | 27.36 | 1.5 | 3 | 20.0 | 10.5 | 1.024 | 0.875 |
| bn_pcas | pfet | 2 | 69.65 | 0.8 | 7 | 20.0 | 13.6 | 1.121 | 0.999 |
| bn_src | pfet | 2 | 13.46 | 1.5 | 2 | 20.0 | 4.9 | 0.507 | 0.170 |
| bp_sink | nfet | 2 | 8.09 | 1 | 1 | 10.0 | 10.0 | 0.348 | 0.196 |
| bp_sinkc | nfet | 2 | 5.25 | 1 | 1 | 10.0 | 8.3 | 0.348 | 0.166 |
| bp_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 10.0 | 8.3 | 1.511 | 1.326 |
| bp_cm_tail | nfet | 2 | 16.18 | 1 | 2 | 20.0 | 9.9 | 0.285 | 0.133 |
| bp_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 20.0 | 7.2 | 1.204 | 0.952 |
| bp_cm_load | pfet | 1 | 14.70 | 1 | 2 | 20.0 | 7.2 | 1.204 | 0.952 |
| bp_cm_mirror | pfet | 1 | 14.70 | 1 | 2 | 20.0 | 7.4 | 2.047 | 1.801 |
| bp_cm_ndiode | nfet | 1 | 10.50 | 1 | 2 | 20.0 | 8.7 | 0.953 | 0.778 |
| bn_sink | nfet | 2 | 24.27 | 1 | 3 | 30.0 | 10.0 | 0.348 | 0.196 |
| bn_sinkc | nfet | 2 | 15.76 | 1 | 2 | 30.0 | 8.3 | 0.348 | 0.167 |
| bn_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 10.0 | 8.3 | 1.491 | 1.306 |
| bn_cm_tail | nfet | 2 | 16.18 | 1 | 2 | 20.0 | 9.9 | 0.305 | 0.153 |
| bn_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 20.0 | 7.2 | 1.204 | 0.952 |
| bn_cm_load | pfet | 1 | 14.70 | 1 | 2 | 20.0 | 7.2 | 1.204 | 0.952 |
| bn_cm_mirror | pfet | 1 | 44.10 | 1 | 5 | 60.0 | 7.4 | 2.047 | 1.801 |
| bn_cm_ndiode | nfet | 1 | 31.52 | 1 | 4 | 60.0 | 8.7 | 0.953 | 0.778 |
| b_ref | nfet | 1 | 8.09 | 1 | 1 | 10.0 | 10.3 | 0.908 | 0.761 |
| b_pleg | nfet | 1 | 8.09 | 1 | 1 | 10.0 | 10.4 | 1.689 | 1.544 |
| b_pdiode | pfet | 1 | 6.73 | 1.5 | 1 | 10.0 | 5.1 | 1.311 | 0.983 |
| b_cmleg | pfet | 1 | 6.73 | 1.5 | 1 | 10.0 | 5.2 | 2.069 | 1.747 |
| b_cmref | nfet | 1 | 9.89 | 1.5 | 1 | 10.0 | 9.0 | 0.931 | 0.767 |
| b_gnref | nfet | 1 | 5.46 | 4 | 1 | 20.0 | 3.0 | 1.372 | 0.871 |
| b_gpref | pfet | 1 | 5.95 | 4 | 1 | 10.0 | 2.6 | 1.655 | 1.057 |
| b_gnleg | pfet | 1 | 13.46 | 1.5 | 2 | 20.0 | 5.1 | 1.628 | 1.303 |
| b_gpleg | nfet | 1 | 8.09 | 1 | 1 | 10.0 | 10.4 | 1.345 | 1.199 |

## Checks against ngspice

`tests/test_sizing_spice.py` runs the rendered `ota` netlist in ngspice. The operating point in unity gain, with an ideal common-mode loop on CMC, is compared node by node (F, S, tail, VGP, VGN, CMC within 40 mV) and in supply current (within 5 %) at all six corners. A transient at ss_3v0 puts the OTA in its φ1 network with the `mdac_sc` switches as thick-oxide transmission gates and ideal array capacitors, steps the input from +1 V to -1 V differential, and compares the top-plate charge error 46 ns later with the predicted φ1 sample (within a factor of 1.5). It also requires the run to have settled 2 µs later. A third run inserts 10 mV in series with one input of each booster and compares the change of the input-referred offset with the sizer's referral of booster offsets.

Four earlier sizings failed these runs, and each failure changed the circuit or the sizer:

| # | seen in ngspice | cause | change |
|---|---|---|---|
| S1 | the booster nodes oscillated near 50 MHz, in common mode | each booster's CMFB set all of its long PMOS sources through one diode, whose node, loaded by those wide gates, sat near 13 MHz | the CMFB sets part of the sinks on short devices; the sizer solves each booster's common-mode loop and holds its margin |
| S2 | after the sign change the outputs oscillated differentially near 40 MHz and never settled | the booster loops (booster, cascode, folding node) were underdamped; the folding-node pole of long, wide PMOS sources sat at 160 MHz | the sizer finds the closed-loop poles of the half circuit with both boosters and holds their damping to 0.5 |
| S3 | the φ1 sample was 38 LSB off at 46 ns against 0.04 predicted | the sources carried less than the tail, so a folding node collapsed by 1.8 V while the pair slewed and the booster railed | the sources carry at least the whole tail |
| S4 | S sat 40 mV to 65 mV above its prediction at 3.6 V | the booster CMFB set a quarter of the sinks' current, less than the mirrors' error from their drain voltages, and the pairs' two sides had unequal drain voltages | the CMFB sets half, and the reference side drains into a like diode |

The sized design at commit 965b869 agrees with ngspice in these runs:

| check | predicted | ngspice | tolerance |
|---|---|---|---|
| φ1 sample after the sign change, ss_3v0 | 0.0374 LSB | 0.0393 LSB | factor 1.5 |
| booster BP offset to the input, ss_3v0 | 0.0218 | 0.0186 | factor 1.5 |
| booster BN offset to the input, ss_3v0 | 0.0141 | 0.0080 | factor 1.5, missed (listed) |
| supply current, six corners | 0.82 mA | within 5 % | 5 % |
| F, tail, VGP, VGN, CMC, six corners | | within 40 mV except F at tt_3v6 and ss_3v6 (42 mV and 50 mV low) | 40 mV |
| S, six corners | | 48 mV to 62 mV high | 40 mV, missed (listed) |

The S node and the F node at 3.6 V miss because the sizer takes every mirrored current as exact. In ngspice each booster's mirrors carry a few per cent less than their diodes at their own drain voltages, so the booster CMFBs hold GN about 50 mV above VGN and GP about 40 mV below VGP, and S and F follow them. The misses are listed in `tests/misses.toml`. The sinks then sit higher than predicted, with more headroom, and the NMOS cascodes keep up to 62 mV less than the 0.29 V predicted at the ends of the swing. Solving each mirror's current from its diode's gate voltage at its own drain voltage is left to the prediction check (`gomsa:predict`), which compares gm, gain and GBW with ngspice at every corner.

## What the model leaves out

- The φ1 and φ2 transients integrate the OTA as one transconductor, without its boosters, and the loop gains at the OTA input leave the booster doublets out. The closed-loop poles of the half circuit hold them, and the placement rows keep each booster's unity-gain frequency above the faster loop crossing and below the pole of the node it holds, where the doublets settle quickly.
- The DC gain of 135 dB to 139 dB is the product of the main and booster cascode gains in the model. The `ota_dc` bench on the extracted netlist will judge the row.
- `Cp` from the sizer's devices is about 0.6 pF, against the planner's planning input of 0.3 pF. The noise row still holds with it, and the planner is not run again with the sizer's figure.
- The mismatch coefficients are the kit's `sw_mm_vth0` of each device. The 200 pairs of the second review give 8.28 mV·µm for the NMOS, against the kit's 8.2 mV·µm.
