# Sizer

`gomsa size specs/stage1.toml` sizes the whole `ota` cell by the gm/ID method and writes `build/sizing/stage1.json`, with the sizes, the mirror ratios, the node voltages and the predicted figures at every corner. `gomsa netlist ota` renders the subcircuit from that record. A copy of the record is committed as `designs/stage1/sizes.json`, and signoff's `rebuilt` check holds it to the one that `make` builds. The figures below come from `make` at commit cbc2035, unless a paragraph names another run.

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

- The bias chain is solved per corner. A mirror copies its diode's gate voltage, so each mirror's current is read at that gate voltage and its own drain voltage. Where a CMFB sets a current, the current that the other devices leave decides the CMFB's gate, and for a booster the offset of its common-mode pairs that this takes, which moves the booster's output and so F or S. Every other device's VGS follows from its current, and from them F, S, the tail node, the booster nodes and the replica levels.
- DC gain is `gm1` times the output resistance with both cascodes boosted by their booster's own gain. It is taken at 0 V and ±0.5 V and ±1 V of differential output, and the least is kept.
- Both loops are solved in the frequency domain as small networks: in φ1 the output, the unity-gain switch, the summing node and the array behind its bottom-plate switch; in φ2 the feedback switch and `Cf`, `Cs` to the DAC, and the next stage behind its switch. The folding-node pole is in both.
- The closed-loop poles of the differential half circuit are found in both phases, with every device of the main amplifier and both boosters stamped as its gm, gds and capacitances. The least damping of any complex pole must be 0.5 or more, about 52° of margin for a pole pair. This holds each booster's own loop (booster, cascode, folding node) and the doublets, which the loop gains at the OTA input do not show.
- The φ1 sample after a +1 V to -1 V sign change and the φ2 settling are integrated in time, with the OTA as a transconductor whose output saturates at the tail and branch currents. The φ2 run starts from the next stage's capacitors at the opposite extreme (design review, finding 10).
- Noise has the three terms of the plan, with the OTA's excess factor `n = 1 + (gm_src + gm_sink)/gm1` from the devices. The hold term is `(4/3) n kT/(β Ceff)` with 15 % more bandwidth, the OTA alone; the planner's hold factor of 6 kT is left to the planner.
- Offset σ adds the pair, the sources and sinks referred by their gm over `gm1`, and each booster's own offset, which moves F or S and so the current through the sources' and sinks' output conductance.

Optuna's TPE sampler (seed 1, 600 trials, one process) searches the lengths, inversion levels, currents, the extra headroom and the three switch widths of `mdac_sc`. A trial is feasible when every row below holds with its margin at every corner, and the best feasible trial has the least supply current. Each trial's summed row violation goes to the sampler as a constraint, so that it models the feasible region apart from the current. A trial that a corner rejects stops there, so that hopeless trials cost little.

The search starts from a feasible design. Since the bias model solves mirrors from their gate voltages, the feasible region has become narrow, and at commit cbc2035 no trial of the 600 besides the start was feasible, so the sized design is the start itself (0.90 mA). The start came from a coordinate search of 250 steps (seed 1) around the previous start, run once outside CI. `studies/sizing/local_search.py` is that search written for the repository; it starts from the current start, and its committed form has not been run. A search that finds the region more often is open work.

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

When no trial is feasible, `gomsa size` still writes the record, names every row that the best trial misses with its figure, corner and limit, and exits 1. The search takes about 2 minutes on one core of this machine (`doc/ci_budget.md`).

## Predicted figures

This table and the device table below are printed by `scripts/sizing_tables.py` from the sizing record.

| figure | ss_3v0 | ff_3v6 | tt_3v0 | ss_3v6 | ff_3v0 | tt_3v6 | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| DC gain, least over ±1 V (dB) | 138.2 | 144.7 | 140.3 | 141.2 | 142.5 | 143.2 | ≥ 72.25 | 66.0 at ss_3v0 |
| phase margin, lesser loop (deg) | 87.5 | 84.6 | 87.3 | 85.8 | 87.0 | 85.5 | ≥ 60 | 24.6 at ff_3v6 |
| φ1 loop crossing (MHz) | 68.4 | 95.7 | 80.5 | 65.1 | 100.8 | 76.4 |  |  |
| φ2 loop crossing (MHz) | 44.0 | 65.1 | 51.9 | 43.9 | 65.3 | 51.7 |  |  |
| residue error, sum of shares (LSB) | 0.0268 | 0.0001 | 0.0055 | 0.0074 | 0.0004 | 0.0011 | ≤ 0.5 | 0.4732 at ss_3v0 |
| φ1 sample after a sign change (LSB) | 0.0235 | 0.0000 | 0.0049 | 0.0056 | 0.0004 | 0.0008 | ≤ 0.05 | 0.0265 at ss_3v0 |
| φ1 output excursion (V) | 0.557 | 0.641 | 0.575 | 0.616 | 0.595 | 0.628 |  |  |
| φ2 static error (LSB) | 7.24e-05 | 3.70e-05 | 5.80e-05 | 5.38e-05 | 4.62e-05 | 4.33e-05 | ≤ 0.15 | 1.50e-01 at ss_3v0 |
| φ2 settling error (LSB) | 0.0032 | 0.0000 | 0.0005 | 0.0018 | 0.0000 | 0.0002 | ≤ 0.3 | 0.2968 at ss_3v0 |
| input noise (µV) | 144.9 | 115.9 | 131.9 | 145.4 | 115.4 | 132.4 | ≤ 200 | 54.6 at ss_3v6 |
|   switches | 76.0 | 61.4 | 69.7 | 76.0 | 61.5 | 69.6 |  |  |
|   OTA, φ1 sample | 96.2 | 76.3 | 87.3 | 96.5 | 76.0 | 87.6 |  |  |
|   OTA, φ2 hold | 77.2 | 61.9 | 70.2 | 77.8 | 61.4 | 70.8 |  |  |
| offset σ (mV) | 1.439 | 1.375 | 1.403 | 1.449 | 1.362 | 1.415 | ≤ 1.5 | 0.051 at ss_3v6 |
| supply current (mA) | 0.879 | 0.892 | 0.876 | 0.901 | 0.868 | 0.899 | ≤ 2.5 | 1.599 at ss_3v6 |
| sources and sinks above vdsat (V) | 0.200 | 0.168 | 0.184 | 0.209 | 0.162 | 0.192 | ≥ 0.15 | 0.050 at ss_3v0 |
| output devices above vdsat at the swing ends (V) | 0.264 | 0.432 | 0.317 | 0.299 | 0.388 | 0.359 | ≥ 0 | 0.264 at ss_3v0 |
| GBW into Ceff (MHz) | 109.2 | 164.7 | 129.2 | 110.3 | 163.1 | 130.5 |  |  |
| folding-node pole (MHz) | 422 | 593 | 481 | 438 | 569 | 501 |  |  |
| booster BP unity gain (MHz) | 90 | 135 | 105 | 92 | 130 | 109 |  |  |
| booster BN unity gain (MHz) | 98 | 129 | 108 | 100 | 125 | 111 |  |  |
| Cp, summing node (pF) | 0.553 | 0.561 | 0.560 | 0.550 | 0.566 | 0.556 |  |  |
| DC gain with both booster tails halved (dB) | 70.6 | 74.5 | 71.5 | 72.8 | 72.8 | 73.6 | | |

With both booster tails halved, each booster's fixed sinks take more than its branches carry and its CMFB loses control, so the predicted gain falls to 70.6 dB at ss_3v0 and 71.5 dB at tt_3v0, below the 72.25 dB row. The `dc_gain` row may therefore catch the `booster_tail_halved` fault once the `ota_dc` bench exists. The design was not changed to bring this about.

## Devices

The operating point is at ss_3v0, the corner of the headroom rule. W is the whole width of one device, and count is the number of devices of that size.

| device | kind | count | W (µm) | L (µm) | fingers | ID (µA) | gm/ID (S/A) | VDS (V) | VDS − VDSAT (V) |
|---|---|---|---|---|---|---|---|---|---|
| in | nfet | 2 | 173.52 | 1 | 18 | 96.5 | 13.7 | 1.969 | 1.856 |
| tail | nfet | 1 | 115.20 | 1 | 12 | 193.1 | 9.0 | 0.491 | 0.322 |
| src | pfet | 2 | 141.30 | 1.5 | 15 | 205.0 | 5.0 | 0.540 | 0.208 |
| pcas | pfet | 2 | 338.64 | 0.8 | 34 | 108.5 | 13.3 | 0.960 | 0.830 |
| ncas | nfet | 2 | 134.82 | 1.5 | 14 | 108.5 | 10.2 | 1.085 | 0.930 |
| sink | nfet | 2 | 76.00 | 1.5 | 8 | 108.5 | 7.7 | 0.415 | 0.223 |
| bp_in | nfet | 2 | 11.98 | 0.8 | 2 | 40.4 | 8.2 | 1.319 | 1.118 |
| bp_tail | nfet | 1 | 46.10 | 1 | 5 | 80.8 | 9.0 | 1.143 | 0.973 |
| bp_src | pfet | 2 | 40.35 | 1.5 | 5 | 58.5 | 5.0 | 0.538 | 0.206 |
| bp_pcas | pfet | 2 | 61.60 | 0.8 | 7 | 18.1 | 13.6 | 1.170 | 1.046 |
| bp_ncas | nfet | 2 | 24.51 | 1.5 | 3 | 18.1 | 10.5 | 0.893 | 0.742 |
| bn_in | pfet | 2 | 34.92 | 0.8 | 4 | 40.8 | 8.7 | 1.446 | 1.217 |
| bn_tail | pfet | 1 | 53.82 | 1.5 | 6 | 81.6 | 5.0 | 1.160 | 0.828 |
| bn_ncas | nfet | 2 | 24.51 | 1.5 | 3 | 19.5 | 10.2 | 1.076 | 0.922 |
| bn_pcas | pfet | 2 | 61.60 | 0.8 | 7 | 19.5 | 13.4 | 0.998 | 0.868 |
| bn_src | pfet | 2 | 13.46 | 1.5 | 2 | 19.5 | 5.0 | 0.532 | 0.200 |
| bp_sink | nfet | 2 | 5.76 | 1 | 1 | 9.5 | 9.0 | 0.399 | 0.230 |
| bp_sinkc | nfet | 2 | 5.25 | 1 | 1 | 8.6 | 9.0 | 0.399 | 0.230 |
| bp_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 8.6 | 8.9 | 1.562 | 1.389 |
| bp_cm_tail | nfet | 2 | 11.52 | 1 | 2 | 18.1 | 8.8 | 0.254 | 0.085 |
| bp_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 17.1 | 7.8 | 1.184 | 0.948 |
| bp_cm_load | pfet | 1 | 14.70 | 1 | 2 | 19.2 | 7.4 | 1.184 | 0.937 |
| bp_cm_mirror | pfet | 1 | 14.70 | 1 | 2 | 18.1 | 7.8 | 2.058 | 1.822 |
| bp_cm_ndiode | nfet | 1 | 10.50 | 1 | 2 | 18.1 | 9.1 | 0.942 | 0.774 |
| bn_sink | nfet | 2 | 17.28 | 1 | 2 | 28.5 | 9.0 | 0.394 | 0.225 |
| bn_sinkc | nfet | 2 | 15.76 | 1 | 2 | 31.8 | 8.2 | 0.394 | 0.209 |
| bn_cm_pair | nfet | 4 | 10.80 | 2 | 2 | 10.6 | 8.1 | 1.404 | 1.212 |
| bn_cm_tail | nfet | 2 | 11.52 | 1 | 2 | 19.0 | 9.0 | 0.383 | 0.213 |
| bn_cm_diode | pfet | 1 | 14.70 | 1 | 2 | 21.3 | 7.0 | 1.213 | 0.954 |
| bn_cm_load | pfet | 1 | 14.70 | 1 | 2 | 16.6 | 7.9 | 1.213 | 0.980 |
| bn_cm_mirror | pfet | 1 | 44.10 | 1 | 5 | 67.1 | 7.0 | 2.033 | 1.774 |
| bn_cm_ndiode | nfet | 1 | 31.52 | 1 | 4 | 67.1 | 8.3 | 0.967 | 0.782 |
| b_ref | nfet | 1 | 5.76 | 1 | 1 | 10.0 | 9.0 | 0.943 | 0.774 |
| b_pleg | nfet | 1 | 5.76 | 1 | 1 | 10.3 | 9.0 | 1.684 | 1.514 |
| b_pdiode | pfet | 1 | 6.73 | 1.5 | 1 | 10.3 | 5.0 | 1.316 | 0.984 |
| b_cmleg | pfet | 1 | 6.73 | 1.5 | 1 | 10.6 | 5.0 | 2.020 | 1.688 |
| b_cmref | nfet | 1 | 6.91 | 1.5 | 1 | 10.6 | 7.6 | 0.980 | 0.785 |
| b_gnref | nfet | 1 | 6.98 | 4 | 1 | 31.2 | 2.7 | 1.442 | 0.891 |
| b_gpref | pfet | 1 | 5.45 | 4 | 1 | 10.2 | 2.4 | 1.696 | 1.066 |
| b_gnleg | pfet | 1 | 20.19 | 1.5 | 3 | 31.2 | 5.0 | 1.558 | 1.226 |
| b_gpleg | nfet | 1 | 5.76 | 1 | 1 | 10.2 | 9.0 | 1.304 | 1.135 |

## Checks against ngspice

`tests/test_sizing_spice.py` runs the rendered `ota` netlist in ngspice. The operating point in unity gain, with an ideal common-mode loop on CMC, is compared node by node (F, S, tail, VGP, VGN, CMC within 40 mV) and in supply current (within 5 %) at all six corners. A transient at ss_3v0 puts the OTA in its φ1 network with the `mdac_sc` switches as thick-oxide transmission gates and ideal array capacitors, steps the input from +1 V to -1 V differential, and compares the top-plate charge error 46 ns later with the predicted φ1 sample (within a factor of 1.5). It also requires the run to have settled 2 µs later. A third run inserts 10 mV in series with one input of each booster and compares the change of the input-referred offset with the sizer's referral of booster offsets.

Earlier sizings failed these runs, and each failure changed the circuit or the sizer:

| # | seen in ngspice | cause | change |
|---|---|---|---|
| S1 | the booster nodes oscillated near 50 MHz, in common mode | each booster's CMFB set all of its long PMOS sources through one diode, whose node, loaded by those wide gates, sat near 13 MHz | the CMFB sets part of the sinks on short devices; the sizer solves each booster's common-mode loop and holds its margin |
| S2 | after the sign change the outputs oscillated differentially near 40 MHz and never settled | the booster loops (booster, cascode, folding node) were underdamped; the folding-node pole of long, wide PMOS sources sat at 160 MHz | the sizer finds the closed-loop poles of the half circuit with both boosters and holds their damping to 0.5 |
| S3 | the φ1 sample was 38 LSB off at 46 ns against 0.04 predicted | the sources carried less than the tail, so a folding node collapsed by 1.8 V while the pair slewed and the booster railed | the sources carry at least the whole tail |
| S4 | S sat 40 mV to 65 mV above its prediction, and F up to 50 mV below at 3.6 V | the sizer took mirrored currents as exact; the booster CMFBs took up the mirrors' errors at their own drain voltages with an offset of their pairs | the CMFB sets half of the sinks' current and its pairs drain into like diodes; the sizer solves each mirror from its gate voltage at its own drain voltage, and each booster's CMFB offset from the current its controlled sinks must carry |

The half circuit of the damping rule also counted the output devices' and the input device's own capacitances twice, once as stamped devices and once in the lumped node capacitances. That was mended with S4.

The sized design at commit cbc2035 agrees with ngspice in these runs:

| check | predicted | ngspice | tolerance |
|---|---|---|---|
| φ1 sample after the sign change, ss_3v0 | 0.0235 LSB | 0.0353 LSB | factor 1.5 |
| booster BP offset to the input, ss_3v0 | 0.0213 | 0.0181 | factor 1.5 |
| booster BN offset to the input, ss_3v0 | 0.0105 | 0.0092 | factor 1.5 |
| supply current, six corners | 0.868 mA to 0.901 mA | 0.9 % to 1.6 % lower | 5 % |
| S, tail, VGP, VGN, six corners | | within 4.7 mV | 40 mV |
| CMC, six corners | | 2.8 mV to 7.7 mV lower | 40 mV |
| F, six corners | | 12 mV to 38 mV lower | 40 mV |

The φ1 sample and F at ss_3v0 sit near their tolerances: the sample at 1.50 times the prediction, F 38 mV low. The sample model leaves out the booster dynamics during the kick.

## Prediction check

`gomsa predict` (`make predict`, and `make check` before `signoff run`) recomputes the sizer's predictions of the sized design from the sizing record and the tables as they stand, and runs the `ota` netlist in ngspice at all six corners, one run a corner, each in its own folder under `build/runs/predict/` with one thread. Each run holds the OTA in its φ2 network with ideal `Cs`, `Cf` and the next stage's load, a 1 GH inductor across each `Cf` for the DC path and an ideal common-mode loop on CMC through a 1 GH inductor. These ideal elements live in that deck only. The run fails when the differential output is more than 10 mV off or the output common mode more than 20 mV from VCM.

It compares the gm of every transistor of the OTA but the CMFB switches (±20 %), the gain at 10 Hz (±3 dB) and the GBW (±20 %), taken as the gain times the frequency at 1 MHz, on the single-pole slope below the zero that `Cf` feeds forward. The prediction of gain and GBW solves the same network in the half circuit. Every figure is written to `build/runs/predict/figures.txt`, and `gomsa predict` exits 1 naming each figure outside its tolerance.

At commit cbc2035 every figure is inside its tolerance at every corner:

| figure | worst ratio or difference | corner |
|---|---|---|
| gm | 0.837 (`bp_cm_ndiode`) | ss_3v6 |
| gain at 10 Hz | 1.13 dB above the prediction (136.31 dB against 135.18 dB) | ss_3v0 |
| GBW | 1.052 (99.5 MHz against 94.6 MHz) | ss_3v0 |
| output offset and common mode | 0.000 mV, 1.4992 V | ss_3v6 |

Two planted faults check it, each a patch in `tests/faults/` that signoff applies to a copy. `ss_read_as_ff` makes the lookup read the ss table for ff (design review, finding 7). `booster_tail_halved_predict` halves each booster's tail in the one function that turns the sizing record into booster sizes, which the netlist renders again (finding 6). Under the first the predicted NMOS gm at ff moves by 1.36 to 1.53 times and falls outside its tolerance. Under the second the boosters lose their common mode and the operating-point guard fails first, with the output common mode at 0.52 V.

## What the model leaves out

- The φ1 and φ2 transients integrate the OTA as one transconductor, without its boosters, and the loop gains at the OTA input leave the booster doublets out. The closed-loop poles of the half circuit hold them, and the placement rows keep each booster's unity-gain frequency above the faster loop crossing and below the pole of the node it holds, where the doublets settle quickly.
- The DC gain of 138 dB to 145 dB is the product of the main and booster cascode gains in the model, and ngspice gives 136 dB to 141 dB at 10 Hz in the prediction check. With both booster tails halved, each booster's fixed sinks take more than its branches carry, its CMFB loses control and the gain falls to 70.6 dB to 74.5 dB, below the 72.25 dB row at ss_3v0 and tt_3v0. The `ota_dc` bench on the extracted netlist will judge the row and the fault's second entry.
- `Cp` from the sizer's devices is about 0.55 pF, against the planner's planning input of 0.3 pF. The noise row still holds with it, and the planner is not run again with the sizer's figure.
- The mismatch coefficients are the kit's `sw_mm_vth0` of each device. The 200 pairs of the second review give 8.28 mV·µm for the NMOS, against the kit's 8.2 mV·µm.
