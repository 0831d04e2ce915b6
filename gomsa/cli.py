"""Command line of Gomsa."""

import argparse
import importlib
import json
import os
import sys
from pathlib import Path

from gomsa import corners, netlist, sizes
from gomsa.files import read_json, rounded

CELLS = ("pair", "caparray", "ota", "ota_ab")
DRAWN = ("pair", "caparray")  # cells with a layout generator
PLANNED = ("caparray",)  # cells whose parameters come from the plan, not the sizes file
SIZED = {"ota": "sizing", "ota_ab": "sizing_ab"}  # cells drawn from a sizing record, and its argument
PLAN = "build/plan/stage1.json"
SIZING = "build/sizing/stage1.json"
SIZING_AB = "build/sizing/stage1_ab.json"


def _cell(name):
    return importlib.import_module(f"gomsa.cells.{name}")


def _params(args, name):
    if name in PLANNED:
        data = read_json(args.plan, "plan", ValueError, "; gomsa plan writes it")
        if not isinstance(data.get(name), dict):
            raise ValueError(f"{args.plan}: the plan has no {name} table")
        return _cell(name).Params.from_table(data[name])
    data = sizes.load(args.sizes)
    return _cell(name).Params.from_table(sizes.cell_table(data, name, args.sizes))


def cmd_netlist(args):
    from gomsa.sizing import record

    for name in args.cells:
        if name in SIZED:
            context = _cell(name).netlist_context(record.load(getattr(args, SIZED[name])))
        else:
            context = _cell(name).netlist_context(_params(args, name))
        path = netlist.write(name, context, args.out)
        print(f"netlist {name}: {path}")


def cmd_layout(args):
    from gomsa.layout.export import write_gds

    for name in args.cells:
        if name not in DRAWN:
            raise ValueError(f"{name} has no layout generator yet")
        generator = importlib.import_module(f"gomsa.layout.{name}")
        design = generator.build(_params(args, name))
        path = f"{args.out}/{name}.gds"
        write_gds(design, path, name)
        print(f"layout {name}: {path}")


def cmd_plan(args):
    from gomsa import mim, planner, spec
    from gomsa.cells import caparray

    stage = spec.load(args.spec)
    wmin, wmax, lmin, lmax = caparray.size_limits()
    record = planner.plan(stage, mim.load(), (max(wmin, lmin), min(wmax, lmax)))
    record["generator"] = f"gomsa plan {args.spec}"
    optima = [planner.Optimum(**item) for item in record["power"]["configurations"]]
    for item in optima:
        print(f"configuration {item.configuration}: optimum delta {item.delta:.4f}, "
              f"P = {item.power:.4f} ({item.relative:.3f} of P at delta = 1)")
    chosen, capacitors, next_stage = record["power"]["chosen"], record["capacitors"], record["next_stage"]
    if "first_stage" in record:
        first = record["first_stage"]
        print(f"stage {stage.number} of the converter of {first['specification']}: target Cs = "
              f"{first['target_cs_pf']:.4f} pF from stage 1's {first['cs_pf']:.4f} pF")
    print(f"chosen: configuration {chosen}, next stage at {next_stage['scale']:.4f} of stage {stage.number}")

    noise = record["noise"]["at_corner"]
    print(f"Cs = Cf = {capacitors['cs_pf']:.4f} pF nominal, {capacitors['cs_at_corner_pf']:.4f} pF at the "
          f"{capacitors['mim_corner']} MIM corner: {capacitors['units']} units of "
          f"{capacitors['unit_side_um']:g} x {capacitors['unit_side_um']:g} um ({capacitors['unit_ff']:.2f} fF)")
    print(f"noise at {noise['temp_c']:g} C, {capacitors['mim_corner']} MIM corner, input-referred: "
          f"switches {noise['switches_uv']:.1f} uV, OTA phi1 sample {noise['ota_sample_uv']:.1f} uV, "
          f"OTA phi2 hold {noise['ota_hold_uv']:.1f} uV, total {noise['total_uv']:.1f} uV "
          f"(target {record['noise']['target_uv']:g} uV)")
    print(f"beta {noise['beta']:.4f}, Ceff {noise['ceff_pf']:.4f} pF, next-stage load {next_stage['load_pf']:.4f} pF "
          f"a side; 3-sigma gain error {capacitors['gain_error_3sigma_pct']:.4f} % "
          f"(row {capacitors['gain_error_limit_pct']:g} %)")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{Path(args.spec).stem}.json"
    path.write_text(json.dumps(rounded(record), indent=2) + "\n")
    print(f"plan: {path}")
    if args.chart:
        from gomsa import plan_plot

        print(f"chart: {plan_plot.chart(optima, stage.stages, args.chart)}")


TABLE_FIGURES = (("dc_gain_db", "DC gain (dB)"), ("phase_margin_deg", "phase margin (deg)"),
                 ("phi1_sample_lsb", "phi1 sample (LSB)"), ("phi2_static_lsb", "phi2 static (LSB)"),
                 ("phi2_settling_lsb", "phi2 settling (LSB)"), ("input_noise_uv", "noise (uV)"),
                 ("offset_sigma_mv", "offset sigma (mV)"), ("supply_ma", "supply (mA)"),
                 ("source_margin_v", "source headroom (V)"))


def _bound(row):
    return ">=" if row.sense == "min" else "<="


def cmd_size(args):
    from gomsa import arithmetic, spec
    from gomsa.sizing import record, search, study as studies, topologies

    print(arithmetic.report(), flush=True)
    stage = spec.load(args.spec)
    plan = search.load_plan(args.plan)
    search.check_tables(stage, args.tables)
    loads = search.loads_of(stage, plan)
    mismatch = search.mismatch()
    topology = topologies.get(args.topology)
    box = topology.box(stage, loads, args.tables)
    evaluation = search.Evaluation(stage, loads, mismatch, args.tables, topology.name)
    first, construction = topology.start(stage, loads, args.tables, mismatch, box)
    trials = args.trials if args.trials is not None else stage.sizing["trials"]
    seed = args.seed if args.seed is not None else stage.sizing["seed"]
    studies.check_count(trials)  # before a new study removes the old file

    stem = Path(args.spec).stem + topology.suffix
    path = Path(args.out) / f"{stem}.db"
    identity = {"specification": studies.fingerprint(stage.path, stage.limits), "plan": studies.fingerprint(args.plan),
                "box": box.fingerprint(), "sampler": args.sampler, "seed": seed}
    study = studies.open_study(path, stem, identity, studies.make_sampler(args.sampler, box, first, seed),
                               studies.IncumbentPruner(), args.resume)
    try:
        studies.run(study, evaluation, box, first, trials, report=lambda line: print(line, flush=True))
    except KeyboardInterrupt:
        print(f"gomsa size: stopped; gomsa size --resume continues the study in {path}", file=sys.stderr)
        return 130
    counts = studies.statistics(study)
    method = {"method": "Optuna study", "sampler": args.sampler, "seed": seed, "study": path.name}
    print(f"search: {counts['trials']} trials, {counts['sized']} sized, {counts['feasible']} feasible, "
          f"{counts['accepted']} kept; dropped at " + ", ".join(f"{name} {count}" for name, count
                                                            in counts["stopped_at"].items()))
    if args.chart:
        from gomsa.sizing import chart

        print(f"chart: {chart.history(study, args.chart, f'gomsa size {args.spec} --chart')}")

    generator = f"gomsa size {args.spec}" + ("" if topology.name == "ota" else f" --topology {topology.name}")
    record_path = Path(args.out) / f"{stem}.json"
    design = studies.best_design(study, box)
    best = evaluation.run(design) if design is not None else None
    if best is None or best.rank[0] == search.UNSIZED or not best.complete:
        reason = best.error if best is not None else studies.first_error(study)
        unsized = search.Outcome(first, (search.UNSIZED, 0.0), error=reason)
        record.write(record.build(generator, stage, args.plan, first, construction.steps, method, counts, box, unsized,
                                  {}, [], topology.name), record_path)
        print(f"sizing: {record_path}")
        print(f"gomsa size: no trial of {counts['trials']} could be sized; the start fails with {reason}",
              file=sys.stderr)
        return 1

    halved = search.halved_tail_gain(evaluation, best.devices) if topology.boosted else None
    verdicts = search.verdicts(evaluation.rules, best.results)
    record.write(record.build(generator, stage, args.plan, first, construction.steps, method, counts, box, best,
                              halved, verdicts, topology.name), record_path)

    names = [corner.name for corner, _figures in best.results]
    print("figure".ljust(22) + "".join(name.rjust(10) for name in names))
    for key, label in TABLE_FIGURES:
        print(label.ljust(22) + "".join(f"{figures[key]:10.4g}" for _corner, figures in best.results))
    if halved is not None:
        print("halved booster tails".ljust(22) + "".join(f"{halved[name]:10.4g}" for name in names))
    for name, side, value, reason in box.edges(best.design):
        print(f"edge: {name} = {value:g} at its {side} edge, {reason}")
    print(f"sizing: {record_path}")
    missed = [(row, corner, value) for row, corner, value, met in verdicts if not met]
    for row, corner, value in missed:
        print(f"gomsa size: row {row.name} missed: {row.figure} = {value:.4g} at {corner}, limit {_bound(row)} "
              f"{row.limit:g}", file=sys.stderr)
    if best.rank[0] != search.FEASIBLE:
        short = [(row, corner, value) for row, corner, value, met in verdicts
                 if met and row.violation(value) > 0]
        for row, corner, value in short:
            print(f"gomsa size: row {row.name} inside its search margin: {row.figure} = {value:.4g} at {corner}, "
                  f"target {_bound(row)} {row.target():g}", file=sys.stderr)
        print(f"gomsa size: no feasible trial of {counts['trials']}", file=sys.stderr)
        return 1
    return 0


def cmd_predict(args):
    from gomsa import predict

    if args.topology == "ota_ab":
        from gomsa.predict import two_stage

        figures, outputs = two_stage.check_two_stage(args.spec, args.sizing, args.plan, args.netlist, args.tables,
                                                     args.runs, args.jobs)
    else:
        figures, outputs = predict.check(args.spec, args.sizing, args.plan, args.netlist, args.tables, args.runs,
                                         args.jobs)
    # the centre, the swing ends and both loop runs of each corner
    for run, (vod, common) in outputs.items():
        print(f"{run:12} operating point: Vod {vod * 1e3:+9.3f} mV, output common mode {common:.4f} V")
    lines = [f"{'corner':8} {'figure':24} {'predicted':>12} {'simulated':>12} {'judged':>9}"]
    for figure in figures:
        lines.append(f"{figure.corner:8} {figure.name:24} {figure.predicted:12.5g} {figure.simulated:12.5g} "
                     f"{figure.comparison:>9}{'' if figure.passed else '  outside'}")
    table = Path(args.runs) / "figures.txt"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines) + "\n")

    # one line per corner and kind of figure, the worst device for gm
    print(lines[0])
    for corner in dict.fromkeys(figure.corner for figure in figures):
        mine = [figure for figure in figures if figure.corner == corner]
        chosen = [predict.worst([figure for figure in mine if figure.name.startswith("gm ")])]
        chosen += [figure for figure in mine if not figure.name.startswith("gm ")]
        for figure in chosen:
            print(f"{figure.corner:8} {figure.name:24} {figure.predicted:12.5g} {figure.simulated:12.5g} "
                  f"{figure.comparison:>9}")
    print(f"predict: every figure in {table}")
    outside = [figure for figure in figures if not figure.passed]
    for figure in outside:
        print(f"gomsa predict: {figure.corner} {figure.name} outside its tolerance: predicted {figure.predicted:.5g}, "
              f"simulated {figure.simulated:.5g} {figure.unit}", file=sys.stderr)
    return 1 if outside else 0


def cmd_tables(args):
    from gomsa import arithmetic
    from gomsa.tables import sweep

    print(arithmetic.report(), flush=True)
    processes = corners.processes(corners.load(args.limits))
    sweep.build(processes, out=args.out, runs=args.runs, jobs=args.jobs,
                report=lambda line: print(line, flush=True))


def cmd_tables_plot(args):
    from gomsa import tables
    from gomsa.tables import plot

    for name in tables.DEVICES:
        table = tables.load(name, args.process, args.tables)
        path = plot.chart(table, os.path.join(args.out, f"gmid_{name}.png"))
        print(f"chart {name}: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomsa")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, out in (("netlist", cmd_netlist, "build/netlist"), ("layout", cmd_layout, "build/gds")):
        sub = commands.add_parser(name)
        sub.add_argument("--sizes", default="specs/placeholders.toml")
        sub.add_argument("--plan", default=PLAN, help="plan of the cells that the planner sizes")
        sub.add_argument("--sizing", default=SIZING, help="sizing record of the cells that the sizer sizes")
        sub.add_argument("--sizing-ab", default=SIZING_AB, help="sizing record of ota_ab")
        sub.add_argument("--out", default=out)
        sub.add_argument("cells", nargs="*", default=list(CELLS if name == "netlist" else DRAWN), metavar="CELL")
        sub.set_defaults(function=function)

    sub = commands.add_parser("plan", help="capacitor scaling and the stage capacitors")
    sub.add_argument("spec", metavar="SPEC")
    sub.add_argument("--out", default="build/plan")
    sub.add_argument("--chart", help="path of the P(delta) chart, drawn only when given")
    sub.set_defaults(function=cmd_plan)

    sub = commands.add_parser("size", help="the OTA by gm/ID and an Optuna study")
    sub.add_argument("spec", metavar="SPEC")
    sub.add_argument("--plan", default=PLAN)
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--out", default="build/sizing", help="the record and the study file (SQLite) go here")
    sub.add_argument("--trials", type=int, default=None, help="the specification's count by default")
    sub.add_argument("--seed", type=int, default=None, help="the specification's seed by default")
    sub.add_argument("--sampler", default="local", choices=("local", "tpe", "cmaes"),
                     help="the local search (default), Optuna's TPE or its CMA-ES from the start")
    sub.add_argument("--resume", action="store_true", help="continue the stored study of the same specification")
    sub.add_argument("--chart", help="path of the optimization-history chart, drawn only when given")
    sub.add_argument("--topology", default="ota", choices=("ota", "ota_ab"),
                     help="the gain-boosted folded cascode (default) or the two-stage class A/AB amplifier, whose "
                          "record and study take the suffix _ab")
    sub.set_defaults(function=cmd_size)

    sub = commands.add_parser("predict", help="the sizer's gm, gain, GBW and loops against ngspice at every corner")
    sub.add_argument("--spec", default="specs/stage1.toml")
    sub.add_argument("--sizing", default=SIZING)
    sub.add_argument("--plan", default=PLAN)
    sub.add_argument("--netlist", default="build/netlist/ota.spice")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--runs", default="build/runs/predict")
    sub.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, the core count by default")
    sub.add_argument("--topology", default="ota", choices=("ota", "ota_ab"))
    sub.set_defaults(function=cmd_predict)

    sub = commands.add_parser("tables", help="gm/ID tables of both thick-oxide devices")
    sub.add_argument("--limits", default=str(corners.LIMITS))
    sub.add_argument("--out", default="build/tables")
    sub.add_argument("--runs", default="build/runs/tables")
    sub.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, the core count by default")
    sub.set_defaults(function=cmd_tables)

    sub = commands.add_parser("tables-plot", help="gm/ID charts of the tables")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--process", default="tt")
    sub.add_argument("--out", default="doc")
    sub.set_defaults(function=cmd_tables_plot)

    args = parser.parse_args(argv)
    unknown = [name for name in getattr(args, "cells", []) if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    try:
        status = args.function(args)
    except (sizes.SizesError, ValueError) as error:
        print(f"gomsa {args.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
