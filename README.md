# Gomsa

Gomsa takes the specification of a pipelined-ADC stage and returns device sizes, SPICE netlists, xschem schematics and a layout for SKY130. Its first block is the residue amplifier (MDAC) of a 1.5-bit stage of a 10-bit converter at 10 MS/s, built from `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__cap_mim_m3_1` at 3.3 V. The specification is the locked `signoff/mdac.limits.toml`.

Two cells are drawn so far, both from placeholder sizes in `specs/placeholders.toml` until the planner and the sizer exist:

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
| `units` | `caparray` | units per capacitor | even and at least 2, so that every capacitor has point-symmetric pairs about the array centre |

In `caparray` the top plate (`capm`) of each capacitor faces the summing node (`SUMP`, `SUMN`) and the bottom plate (met3) the driven side.

![pair](doc/pair.png)

![caparray](doc/caparray.png)

The PNGs are written by `make png` (`scripts/layout_png.py` in `klayout -zz`) from the GDS that `make` builds.

## Commands

    make          # creates .venv with the dependencies, writes netlists and layouts
    make check    # unit tests, then signoff run signoff/mdac.toml

`.ci/run` runs both on a clean clone and prints `signoff/pending` at the end. The package runs from the checkout as `.venv/bin/python -m gomsa`, for example `.venv/bin/python -m gomsa layout --sizes specs/placeholders.toml pair`, which writes `build/gds/pair.gds`. `gomsa netlist` writes the matching subcircuit to `build/netlist/`. Both read the same sizes file, so the LVS schematic and the layout never come from different numbers.

`make review2` runs the two behavioural and Monte Carlo studies of `doc/studies/review2.md` outside CI.

## Sign-off

The project's sign-off is the machine's `signoff` command, run on `signoff/mdac.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not built or not met yet, each row with its reason. The files under `signoff/` that end in `.limits.toml` are locked copies and are never edited here.

## Tools

| tool | use |
|---|---|
| `signoff` | sign-off: KLayout and Magic DRC, Magic and netgen LVS, extraction, benches |
| Python 3.11 | the `gomsa` package, in `.venv` |
| laygo2 | placement and routing grids, templates and placement of the layout generators |
| klayout (Python module and program) | GDS writing, layout read-back in tests, PNG views |
| Magic, netgen, ngspice | run by `signoff` |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, DRC decks, technology files |

laygo2 is used for the technology (grids, templates, vias) and for placing and routing the cells. Its own GDS writer needs gdspy and drops the pins of nested templates, so the finished laygo2 design is flattened and written with `klayout.db` instead (`gomsa/layout/export.py`).

Every template of the technology is our own drawing. No cell of the kit is copied.
