# How far the gm/ID tables can be trusted

The sizer reads every device figure from the tables of `gomsa tables`, so we checked the tables against fresh ngspice runs of the kit's models. The unit tests hold the figures that CI gates (`tests/test_tables_check.py`). This study adds the comparisons that explain the listed misses and the choices in `gomsa/tables/table.py`. It is a study, not a gate.

## Running

From the checkout root, after `make`:

    make table-study

`studies/tables/run.py` runs 18 ngspice decks, two at a time with one thread each, under `build/studies/tables/`, and prints the tables below. It took 1 min 31 s on this machine. The figures below come from that run at commit 2e830ef on 2026-12-20.

- Length decks have the eight grid lengths and seven lengths between them (0.55 µm to 3.5 µm) as separate 10 µm instances. The gate is swept in 50 mV steps at two drain and bulk levels, at tt, ss and ff for both devices.
- Design decks have 10 µm devices of 0.5 µm, 1 µm and 4 µm, swept in 1 mV steps at VDS 0.87 V and VSB 0.6 V, both off the grid.
- The corner ratio, the cut-off points and the plateau are read from the built tables alone.

## Length interpolation

Each scheme predicts the figure at a length between grid lengths from the eight grid lengths at the same bias, and is compared with the simulated instance at that length. The table lists the worst error over VGS from 0.5 V, ID/W from 1 nA/µm, both devices and all three processes.

| scheme | figure | 0.55 µm | 0.7 µm | 0.9 µm | 1.25 µm | 1.75 µm | 2.5 µm | 3.5 µm |
|---|---|---|---|---|---|---|---|---|
| log L | id | +25.8 % | +19.7 % | +3.8 % | -5.1 % | +0.6 % | -1.4 % | +0.5 % |
| log L | gm | +24.5 % | +18.7 % | +3.7 % | -6.8 % | +0.7 % | -1.6 % | +0.5 % |
| log L | gds | +37.7 % | +24.2 % | -13.3 % | +35.4 % | +4.9 % | -4.2 % | +2.5 % |
| 1/L | id | +21.9 % | +12.6 % | -5.2 % | -6.5 % | -1.5 % | -3.9 % | -1.4 % |
| 1/L | gm | +20.9 % | +11.8 % | -5.3 % | -7.8 % | -1.7 % | -4.1 % | -1.5 % |
| 1/L | gds | +32.4 % | +15.9 % | -18.7 % | +25.0 % | -3.7 % | -5.6 % | -2.1 % |
| 1/L² | id | +18.1 % | +6.0 % | -8.7 % | -7.8 % | -2.7 % | -6.5 % | -2.9 % |
| 1/L² | gm | +17.4 % | +5.6 % | -8.7 % | -8.8 % | -2.8 % | -6.7 % | -2.9 % |
| 1/L² | gds | +27.3 % | +8.4 % | -23.9 % | -20.5 % | -5.9 % | -9.4 % | -4.7 % |
| cubic in log L | id | +13.5 % | +20.8 % | -6.0 % | -17.9 % | +5.2 % | -2.4 % | +1.4 % |
| cubic in log L | gm | +14.1 % | +21.0 % | -6.1 % | -17.6 % | +5.0 % | -2.8 % | +1.7 % |
| cubic in log L | gds | +26.3 % | +32.1 % | -17.0 % | -45.3 % | +14.0 % | -15.4 % | +9.7 % |
| PCHIP in log L | id | +18.8 % | +15.9 % | -12.5 % | -4.4 % | -0.7 % | +1.9 % | +0.4 % |
| PCHIP in log L | gm | +19.1 % | +15.5 % | -12.6 % | -5.8 % | -0.7 % | +1.9 % | +0.4 % |
| PCHIP in log L | gds | +30.7 % | +23.1 % | -26.8 % | -18.9 % | -6.2 % | +9.3 % | +1.1 % |
| Akima in log L | id | +18.3 % | +17.9 % | -13.4 % | -4.9 % | +2.1 % | +1.6 % | +0.5 % |
| Akima in log L | gm | +18.9 % | +17.1 % | -13.3 % | -5.8 % | +1.7 % | -1.6 % | +0.4 % |
| Akima in log L | gds | +30.8 % | +25.0 % | -28.9 % | -23.0 % | -5.0 % | +7.8 % | +1.0 % |
| overdrive in log L | id | +26.9 % | +19.4 % | +3.8 % | -5.2 % | -1.0 % | -2.3 % | -0.6 % |
| overdrive in log L | gm | +25.7 % | +18.4 % | +3.7 % | -6.8 % | -1.1 % | -2.5 % | -0.7 % |
| overdrive in log L | gds | +39.7 % | +23.8 % | -13.4 % | +35.3 % | +4.7 % | -4.2 % | +2.4 % |

"Overdrive in log L" interpolates at equal VGS − vth, with vth interpolated between the two grid lengths. The worst ID at 0.7 µm with log L (+19.7 %) and the worst gds (+24.2 %) are both the PMOS at ff, VSG 1.05 V, VSD 0.9 V.

No scheme holds 3 % below 1 µm. The kit's model changes bin at 0.5, 0.6, 0.8, 1, 2 and 4 µm, which are grid lengths. Within a bin, log(ID) bends against L by more than any smooth curve through the bin edges follows, and most of all in weak inversion. Splines do no better than straight lines, and aligning by overdrive does not help because the model's own vth does not follow the bend. Above 1.5 µm, log L keeps ID and gm within 1.6 %. We therefore keep linear interpolation in log L, and the sizer takes its lengths from the grid. The off-grid point of the unit tests (0.7 µm) stays a listed miss for the PMOS at ff.

## Design lookups

A design lookup returns the bias at a target gm/ID. The first version built the gm/ID curve from direct lookups at fixed VGS ("fixed VGS"). Between two VSB levels this averages curves that the body effect shifts in VGS, and it blurs the knee of gm/ID. The present version finds VGS on each neighbouring grid slice and interpolates the figures at the target gm/ID ("slice by slice"). The table gives the worst ID/W error at gm/ID of 6, 10 and 14 S/A over 0.5 µm, 1 µm and 4 µm.

| device | process | fixed VGS | slice by slice |
|---|---|---|---|
| nfet_g5v0d10v5 | tt | -4.0 % (0.5 µm, 14 S/A) | -1.0 % (4 µm, 14 S/A) |
| nfet_g5v0d10v5 | ss | -10.8 % (4 µm, 14 S/A) | -3.0 % (4 µm, 14 S/A) |
| nfet_g5v0d10v5 | ff | +3.7 % (4 µm, 10 S/A) | +0.8 % (4 µm, 10 S/A) |
| pfet_g5v0d10v5 | tt | -3.1 % (0.5 µm, 14 S/A) | -1.1 % (4 µm, 14 S/A) |
| pfet_g5v0d10v5 | ss | -5.2 % (4 µm, 14 S/A) | -3.0 % (0.5 µm, 14 S/A) |
| pfet_g5v0d10v5 | ff | +1.5 % (4 µm, 10 S/A) | +0.7 % (1 µm, 10 S/A) |

## gm at ff over gm at ss

The fault `ss_read_as_ff` will make the lookup return the ss table at ff, and `gomsa predict` must see that through its ±20 % tolerance on gm. The table gives gm at ff over gm at ss at the same ID/W and L. ID/W comes from the tt table at the gm/ID of each column, or is given in A/µm in the last two columns, with VDS 1 V and VSB 0 V.

| nfet_g5v0d10v5 L (µm) | 3 S/A | 5 S/A | 8 S/A | 10 S/A | 15 S/A | 20 S/A | 25 S/A | 1e-09 A/µm | 1e-08 A/µm |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 1.42 | 1.46 | 1.50 | 1.51 | 1.48 | - | - | 1.55 | 1.55 |
| 0.6 | 1.37 | 1.40 | 1.43 | 1.45 | 1.47 | - | - | 1.54 | 1.53 |
| 0.8 | 1.40 | 1.41 | 1.43 | 1.44 | 1.47 | - | - | 1.54 | 1.54 |
| 1 | 1.44 | 1.45 | 1.46 | 1.47 | 1.49 | - | - | 1.54 | 1.54 |
| 1.5 | 1.44 | 1.44 | 1.46 | 1.46 | 1.49 | - | - | 1.54 | 1.54 |
| 2 | 1.45 | 1.44 | 1.45 | 1.46 | 1.49 | - | - | 1.54 | 1.54 |
| 3 | 1.46 | 1.44 | 1.45 | 1.45 | 1.48 | - | - | 1.52 | 1.54 |
| 4 | 1.46 | 1.44 | 1.44 | 1.45 | 1.48 | - | - | 1.50 | 1.53 |

| pfet_g5v0d10v5 L (µm) | 3 S/A | 5 S/A | 8 S/A | 10 S/A | 15 S/A | 20 S/A | 25 S/A | 1e-09 A/µm | 1e-08 A/µm |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 1.40 | 1.35 | 1.31 | 1.30 | 1.34 | 1.48 | - | 1.51 | 1.47 |
| 0.6 | 1.39 | 1.34 | 1.32 | 1.33 | 1.38 | 1.51 | - | 1.53 | 1.51 |
| 0.8 | 1.37 | 1.31 | 1.30 | 1.31 | 1.36 | 1.51 | - | 1.52 | 1.50 |
| 1 | 1.38 | 1.34 | 1.31 | 1.32 | 1.37 | 1.49 | - | 1.51 | 1.49 |
| 1.5 | 1.37 | 1.33 | 1.29 | 1.28 | 1.30 | 1.39 | - | 1.47 | 1.39 |
| 2 | 1.35 | 1.32 | 1.29 | 1.28 | 1.28 | 1.34 | - | 1.42 | 1.32 |
| 3 | 1.36 | 1.31 | 1.27 | 1.27 | 1.32 | 1.45 | - | 1.47 | 1.39 |
| 4 | 1.36 | 1.30 | 1.27 | 1.28 | 1.34 | 1.49 | - | 1.49 | 1.41 |

A dash marks a target that one of the three tables does not reach at that length above 0.1 nA/µm. The NMOS stays between 1.37 and 1.55, so the fault moves every NMOS gm by more than the 1.3 that the plan counts on. The PMOS falls to 1.27 near gm/ID of 8 to 10 S/A at long lengths. That is still outside the ±20 % tolerance of `gomsa predict`, but with little to spare.

## Cut-off and the ff plateau

The model gives gm = 0 or a negative gmb only for the NMOS at ff and -40 °C, and only deep in cut-off. This is why gm is interpolated as gm/ID and not in its logarithm.

| device | process | gm = 0 | gmb < 0 | largest ID (A) |
|---|---|---|---|---|
| nfet_g5v0d10v5 | tt | 0 | 0 | - |
| nfet_g5v0d10v5 | ss | 0 | 0 | - |
| nfet_g5v0d10v5 | ff | 39 | 780 | 1.3e-19 |
| pfet_g5v0d10v5 | tt | 0 | 0 | - |
| pfet_g5v0d10v5 | ss | 0 | 0 | - |
| pfet_g5v0d10v5 | ff | 0 | 0 | - |

Below threshold the same NMOS has a plateau with a small hump, so one gm/ID can have more than one VGS. The design lookups take the highest. The run printed gm/ID at L 4 µm, VDS 1 V and VSB 0 V:

| VGS (V) | ID/W (A/µm) | gm/ID (S/A) |
|---|---|---|
| 0.40 | 1.1e-12 | 24.4 |
| 0.45 | 3.6e-12 | 22.8 |
| 0.50 | 1.1e-11 | 22.2 |
| 0.55 | 3.3e-11 | 22.0 |
| 0.60 | 1e-10 | 22.0 |
| 0.65 | 3e-10 | 22.0 |
| 0.70 | 9.1e-10 | 22.3 |
| 0.75 | 2.8e-09 | 22.8 |
| 0.80 | 9e-09 | 23.5 |
| 0.85 | 2.9e-08 | 23.3 |
| 0.90 | 8.8e-08 | 20.3 |
| 0.95 | 2.2e-07 | 15.9 |
| 1.00 | 4.4e-07 | 12.2 |


Below 0.1 nA/µm the model's gm/ID climbs on the cut-off flank. In the tt table the NMOS of 2 µm at VDS 1 V and VSB 1.5 V reads 40.3 S/A for VGS up to 0.2 V, above q/kT (38.7 S/A at 27 °C), at 1e-19 A/µm and less. Those current densities carry no bias of this design, so the design lookups ignore gate voltages below 0.1 nA/µm.
