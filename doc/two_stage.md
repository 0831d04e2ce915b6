# Two-stage class A/AB option

`ota_ab` is the reference paper's other amplifier (A Low-Voltage Low-Power 10-Bit 200 MS/s Pipelined ADC in 90 nm CMOS, Sec. 3.1 and Fig. 4), sized by the same method as the gain-boosted folded cascode `ota`, for the same MDAC, loads, corners and rows. The folded cascode stays the block that is drawn and signed off. `ota_ab` is its rival in schematic simulation, with its own record `build/sizing/stage1_ab.json`, the committed copy `designs/stage1/sizes_ab.json` and the netlist `build/netlist/ota_ab.spice`.

## Circuit

The first stage is a folded cascode with an NMOS input pair, PMOS sources and cascodes, NMOS cascodes and NMOS sinks. Its outputs `XA` and `XB` drive the second stage. The search decides whether boosters are needed, and no design of ours needed them: the record states the gain without them.

On each side the second stage has an NMOS output device (`on`) driven by the first-stage output of that side, and a PMOS output device (`op`) driven through a PMOS mirror (`od`) from an NMOS device (`oa`) on the opposite first-stage output. The two push and pull in the same differential sense. The PMOS half carries the NMOS half's current plus that of the output CMFB's common-source device (`oc`, the paper's Mc1 and Mc2).

| device | kind | drain | gate | role |
|---|---|---|---|---|
| `in_a`, `in_b` | NMOS | FA, FB | INP, INN | input pair |
| `pcas`, `ncas` | PMOS, NMOS | XA, XB | VGP, VGN | first-stage cascodes, sources FA/FB and SA/SB |
| `sink_a`, `sink_b` | NMOS | SA, SB | CMC1 | first-stage sinks, set by its CMFB |
| `on_a`, `on_b` | NMOS | OUTP, OUTN | XA, XB | NMOS output devices |
| `oa_a`, `oa_b` | NMOS | DA, DB | XB, XA | drive of the PMOS mirrors |
| `od`, `op` | PMOS | DA/DB, OUTP/OUTN | DA, DB | mirror diode and PMOS output device |
| `oc_a`, `oc_b` | NMOS | OUTP, OUTN | CMC2 | output CMFB devices |
| `r_xd` | NMOS | VXR | VXR | diode at the output devices' density, the first-stage CMFB's level |
| `r_on`, `r_oa`, `r_od`, `r_op`, `r_oc` | | | | replica of one half, `r_oc` a diode at VBCM2 |

Both CMFBs are switched-capacitor loops like the `ota`'s. The first-stage one senses `XA` and `XB` and refreshes its capacitors between VXR and VBCM1 (a replica of the sinks). The output one senses the outputs and refreshes between VCM and VBCM2, the gate level of `oc` in a replica of the class AB half scaled to one finger of `oc`. The replica's output sits at the gate level of its `r_oc` diode, not at VCM, and the sizer models the error this leaves. Both references are trimmed at tt.

Hybrid-cascode compensation puts one capacitor on each side from the output to the source of each first-stage cascode of the side that drives it (`OUTP` to `SA` and `FA`).

## Sizing

`gomsa size specs/stage1.toml --topology ota_ab` runs the same Optuna study as for the `ota` (seed 1, 600 trials, one process, one BLAS thread), from a start that it constructs by the gm/ID method. The search box has the `ota`'s rules for the devices they share, a mirror ratio from 1 to 10, both compensation capacitors from the least MIM square up to `Cs + Cf`, and both CMFBs' capacitors and gates.

The rows are the `ota`'s without its booster rows, and four more:

| row | figure | bound | why |
|---|---|---|---|
| `class_ab_low` | least (PMOS half − NMOS half) over `oc`'s design current | ≥ 0.25, searched at 0.30 | `oc` must keep enough current for its CMFB loop (R4.2) |
| `class_ab_high` | greatest of the same | ≤ 4, searched at 3.5 | `oc`'s gate stays near the level its CMFB was sized at |
| `cm_poles` | least damping of every common-mode pole, real poles in the right half-plane at −1 | ≥ 0, searched at 0.2 | no growing common mode in φ1, φ2 or the open interval (R4.3) |
| `cm_guard` | output common mode from VCM with the first stage's common mode 5 mV either side of its prediction and the PMOS half's current 2 % off | ≤ 20 mV, searched at 15 mV | the output common mode must not rest on the model's own errors (R4.2, R4.4) |

The difference of the halves is found at every corner, at VCM and both ends of the swing, and with the first stage's outputs where its CMFB's charge leaves them at the end of each phase.

The figures come from two half circuits that share their devices. In the differential mode `O` is the output of the opposite side, so `on`'s gate and the compensation capacitors' far ends sit on the mirror images of the first-stage nodes. In the common mode `oa` follows its own side and both CMFB loops close through their capacitors. Each loop is solved with the unity-gain switch at VCM and at its worst over the φ1 excursion (R4.1), and with the bottom-plate and feedback switches at VCM and both ends of the swing. The φ1 sample and the φ2 settling are the linear response of the half circuit in its network, delayed by the time that the first stage spends slewing its compensation capacitors. The φ2 hold noise takes the compensation capacitors in place of the `ota`'s load, since they set the loop's bandwidth.

## Prediction check

`gomsa predict --topology ota_ab` (the second command of `make predict`) runs the `ota_ab` netlist in ngspice:

- At all six corners, the φ2 network with each CMFB node closed by its own ideal loop through a 1 GH inductor. It compares the gm of every transistor (±20 %), the gain at 10 Hz (±3 dB) and the GBW (±20 %), and fails when the first stage's common mode is more than 5 mV from VXR (R4.4).
- At all six corners, the same network with each CMFB node driven by its switched-capacitor steady state (its reference plus the sensed common mode's distance from the refresh level). It compares the drain currents of `on`, `op` and `oc` (±10 %) and the output common mode (±10 mV) with the sizer's (R4.2).
- At ss_3v0 and ff_3v6, the φ1 and φ2 loop gains with the thick-oxide switches at the record's widths, through a probe at the OTA input: crossing ±20 %, margin ±5° (R4.1).
- At ff_3v6, a common-mode run: a common-mode current into both outputs with the real CMFB capacitors, whose impedance is fitted (AAA) for its poles. It fails when ngspice shows a pole in the right half-plane and the sizer predicts none (R4.3).

## Comparison

The tables below are printed by `scripts/two_stage_table.py` from both sizing records and both `figures.txt` files of `make predict`, on the build of the commit that pinned the arithmetic (README, Commands), which gave `ota_ab` the design of its present record. The first table gives every row of either sizer at its worst corner, the stretch rows excepted: the gain-error row rests on the capacitor array, which both share, and the area row on the whole MDAC, whose layout is not drawn yet. The gate and MIM areas of both OTAs are given instead. The ngspice table holds the checks of `make predict`, which runs the `ota_ab` loops at ss_3v0 and ff_3v6 only.

| row | limit | ota | ota_ab |
|---|---|---|---|
| DC gain, least over ±1 V (dB) | ≥ 72.25 | 124.6 at ss_3v0 | 88.7 at ss_3v0 |
| phase margin, least over both loops and the switch levels (deg) | ≥ 60 | 84.2 at ff_3v0 | 63.0 at ff_3v0 |
| residue error (LSB) | ≤ 0.5 | 0.0933 at ss_3v0 | 0.1521 at ss_3v6 |
| input noise (µV) | ≤ 200 | 126.4 at ss_3v6 | 137.0 at ss_3v6 |
| offset σ (mV) | ≤ 1.5 | 1.492 at ss_3v6 | 1.492 at ss_3v6 |
| supply current (mA) | ≤ 2.5 | 0.794 at ss_3v6 | 1.835 at ff_3v6 |
| least damping of the closed-loop poles | ≥ 0.5 | 0.841 at ff_3v0 | 0.561 at ff_3v6 |
| CMFB charge step of the output common mode (mV) | ≤ 10 | 5.7 at ff_3v6 | 5.9 at ff_3v6 |
| output common mode from VCM (mV) | ≤ 20 | 4.8 at ff_3v0 | 10.0 at tt_3v6 |
| least damping of the common-mode poles | ≥ 0 | no row | 0.264 at ff_3v6 |
| least class AB difference over oc's design current | ≥ 0.25 | no row | 0.73 at ff_3v0 |
| greatest class AB difference over oc's design current | ≤ 4 | no row | 1.36 at ff_3v6 |
| output common mode against the model's errors (mV) | ≤ 20 | no row | 14.8 at ss_3v6 |

| figure | tt_3v0 | tt_3v6 | ss_3v0 | ss_3v6 | ff_3v0 | ff_3v6 |
|---|---|---|---|---|---|---|
| ota supply (mA) | 0.783 | 0.792 | 0.784 | 0.794 | 0.780 | 0.788 |
| ota_ab supply (mA) | 1.756 | 1.833 | 1.753 | 1.828 | 1.753 | 1.835 |
| ota_ab NMOS half, each side (µA) | 195.5 | 200.5 | 195.0 | 200.0 | 195.1 | 200.5 |
| ota_ab PMOS half (µA) | 283.6 | 307.8 | 282.4 | 305.9 | 283.6 | 309.0 |
| ota_ab oc, the difference (µA) | 88.1 | 107.2 | 87.4 | 105.9 | 88.4 | 108.5 |
| ota φ1 crossing at VCM (MHz) | 65.7 | 65.9 | 55.5 | 55.7 | 83.0 | 83.4 |
| ota_ab φ1 crossing at VCM (MHz) | 52.4 | 54.0 | 44.0 | 45.6 | 66.2 | 67.9 |
| ota φ1 margin at VCM (deg) | 86.6 | 86.1 | 86.9 | 86.4 | 86.1 | 85.7 |
| ota_ab φ1 margin at VCM (deg) | 66.3 | 69.0 | 66.2 | 69.0 | 66.2 | 68.9 |
| ota φ2 crossing at VCM (MHz) | 37.0 | 37.4 | 31.2 | 31.5 | 46.8 | 47.3 |
| ota_ab φ2 crossing at VCM (MHz) | 21.9 | 22.3 | 18.5 | 18.8 | 27.5 | 28.0 |
| ota φ2 margin at VCM (deg) | 87.4 | 87.5 | 87.5 | 87.6 | 87.2 | 87.3 |
| ota_ab φ2 margin at VCM (deg) | 73.0 | 76.8 | 72.4 | 76.5 | 73.4 | 76.9 |
| ota φ1 output excursion (V) | 0.599 | 0.641 | 0.583 | 0.631 | 0.617 | 0.653 |
| ota_ab φ1 output excursion (V) | 0.181 | 0.293 | 0.176 | 0.278 | 0.186 | 0.310 |

| ngspice | corner | ota | ota_ab |
|---|---|---|---|
| φ1 margin (deg) | tt_3v0 | 86.3 |  |
| φ1 margin (deg) | tt_3v6 | 85.7 |  |
| φ1 margin (deg) | ss_3v0 | 86.6 | 66.5 |
| φ1 margin (deg) | ss_3v6 | 85.9 |  |
| φ1 margin (deg) | ff_3v0 | 86.0 |  |
| φ1 margin (deg) | ff_3v6 | 85.4 | 69.3 |
| φ2 margin (deg) | tt_3v0 | 89.2 |  |
| φ2 margin (deg) | tt_3v6 | 88.4 |  |
| φ2 margin (deg) | ss_3v0 | 89.4 | 72.3 |
| φ2 margin (deg) | ss_3v6 | 88.6 |  |
| φ2 margin (deg) | ff_3v0 | 88.8 |  |
| φ2 margin (deg) | ff_3v6 | 88.2 | 76.7 |
| DC gain (dB) | tt_3v0 | 128.0 | 93.7 |
| DC gain (dB) | tt_3v6 | 130.4 | 95.8 |
| DC gain (dB) | ss_3v0 | 126.1 | 91.1 |
| DC gain (dB) | ss_3v6 | 128.9 | 93.6 |
| DC gain (dB) | ff_3v0 | 130.1 | 96.6 |
| DC gain (dB) | ff_3v6 | 132.1 | 98.4 |
| GBW (MHz) | tt_3v0 | 75.7 | 52.9 |
| GBW (MHz) | tt_3v6 | 76.1 | 53.1 |
| GBW (MHz) | ss_3v0 | 64.2 | 45.2 |
| GBW (MHz) | ss_3v6 | 64.6 | 45.4 |
| GBW (MHz) | ff_3v0 | 94.8 | 65.4 |
| GBW (MHz) | ff_3v6 | 95.3 | 65.7 |

| area | ota | ota_ab |
|---|---|---|
| gate area (µm²) | 2609 | 4876 |
| MIM area (µm²) | 763 | 5707 |

The class AB quiescent currents are per side, from the sizer at VCM. ngspice's refreshed runs put the currents of `on`, `op` and `oc` within 4.5 % (`oc` at ss_3v6 the farthest), and the output common mode within 7.7 mV of the sizer's. The held runs put the first stage's common mode within 0.08 mV of VXR at every corner, against the 5 mV guard.

## Seeds

In the `make` of the commit that pinned the arithmetic, seed 1 met every row from trial 276 and kept a design of 1.835 mA. Seed 2 (`build/sizing/seed2/`, also run by `make`) met every row from trial 312 and kept one of 1.831 mA. `tests/test_two_stage.py` holds both records to every row. Both studies end still improving, so 600 trials do not give the least current of this topology, only a design that meets every row.

## Conclusion

The folded cascode wins every row that the two share but the offset, at 43 % of the current. It draws 0.794 mA against 1.835 mA, has 36 dB more gain, 21° more phase margin, 61 % of the residue error and 13 % of the MIM area. Both give an offset σ of 1.492 mV, and `ota_ab` keeps its φ1 output excursion at a third to a half of the folded cascode's. It needs no booster, but its class AB stage carries about 0.5 mA a side at rest, and its compensation capacitors sit near the top of their range (1.99 pF and 2.05 pF a side, against the box's edge of `Cs + Cf`, 2.15 pF), which sets its crossings. At 10 MS/s on this load the output stage's drive buys nothing that the folded cascode lacks, so the folded cascode stays the block that is drawn.

## Model limits

- The common-mode half circuit holds the bias lines (VBP, VGP, VGN and the IBIAS mirror) at AC ground. ngspice's common-mode run at ff_3v6 shows a real pole near 1.1 MHz with a zero near it that the sizer lacks, so its slowest common-mode pole sits at −1.1 MHz in ngspice against −33 MHz in the sizer. The check judges the sign alone. Where the impedance is flat the fit can add a Froissart doublet, a pole and a zero that cancel; the check leaves out a pole of the impedance that lies within a millionth of its size of a zero, and the run of the present record had one at +0.016 MHz (`tests/cases/predict/ota_ab_ff_3v6_cm.txt`).
- The φ1 sample and excursion are the linear response of the half circuit. The sign-change transient of `tests/test_two_stage_spice.py` at ss_3v0 gave an excursion of 0.246 V in ngspice against 0.176 V predicted, and a φ1 sample of 0.00122 LSB against 0.00037 LSB. The sample is 3.3 times the prediction, a listed miss in `tests/misses.toml`, and stays inside its 0.05 LSB share. The record before the pinned arithmetic, of another design, gave 42 times (0.0153 LSB).
- Slewing is a delay of the linear response, with the first stage's branch current into both compensation capacitors. The class AB stage is taken as never slewing.
- The second stage's noise is left out of the input noise. Its offset is referred through the first stage's gain.
- The replica's output sits at the gate level of its `r_oc` diode, not at VCM, and the output CMFB's reference is trimmed at tt. The `cm_guard` row holds the output common mode against the first stage's common mode 5 mV off and the PMOS half's current 2 % off.
