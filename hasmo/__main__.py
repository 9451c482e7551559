import argparse
import os
import sys
from pathlib import Path

from .devices.extract import ExtractionError
from .devices.lookup import TableError
from .devices.mismatch import MismatchError
from .devices.passives import PassiveError
from .sizing.boost_rest import BoostRestError
from .sizing.model import ModelError
from .sizing.netlist import NetlistError
from .sizing.predict import SIGNOFF_TIMEOUT, PredictionError
from .sizing.sampled import SampleError
from .sizing.spec import DesignError
from .sizing.study import StudyError
from .devices.spice import SpiceError
from .devices.sweep import CORNERS, DEVICES, LENGTHS, TEMPS
from .layout.draw import LayoutError
from .layout.tech import KitError


def layout(args):
    from .layout.cells import build

    cells = build(args.design, args.gds, args.cells, args.names or None, args.suffix)
    for cell in cells:
        print(f"{cell.name}: {args.gds}/{cell.name}.gds {args.cells}/{cell.name}.spice")
    return 0


def netlist(args):
    from .sizing.design import load_design
    from .sizing.netlist import schematics
    from .sizing.topology import load

    topology = load(args.topology) if args.topology else None
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in schematics(load_design(args.design, topology)).items():
        (out / name).write_text(text)
        print(f"netlist: {out / name}")
    return 0


def characterise(args):
    from .devices.characterise import characterise as run
    from .devices.sweep import Grid, Plan

    plan = Plan(devices=tuple(args.devices), lengths=tuple(args.lengths),
                corners=tuple(args.corners), grid=Grid(temps=tuple(args.temps)), kit=args.kit)
    run(plan, args.out, args.jobs, doc=args.doc, passives=not args.no_passives)
    return 0


def size(args):
    from .sizing.size import run

    result, out = run(args.design, args.out, args.limits, args.tables, args.kit, args.jobs,
                      args.pending)
    return 0 if out else 1


def study(args):
    from .sizing.study import run

    run(args.study, args.out, args.limits, args.tables, args.jobs, args.pending,
        args.routes or None, args.reuse, not args.no_simulate, args.variants or None)
    return 0


def predictions(args):
    if args.all_points:
        from .sizing.all_points import run as compare

        return compare(args.predictions, args.values, args.limits, args.pending)

    from .sizing.predict import run

    return run(args.predictions, args.limits, args.config, args.out, args.runs, args.jobs,
               args.pending)


def boost_rest(args):
    from .sizing.boost_rest import run

    return run(args.design, args.config, args.limits, args.out, args.jobs)


def mismatch_draw(args):
    from .sizing.sampled import run

    command = (f"python3 -m hasmo mismatch-draw --samples {args.samples} --seed {args.seed}"
               + (f" --config {args.config}" if args.config != "signoff/ota.toml" else ""))
    run(args.config, args.samples, args.seed, args.out, args.limits, args.design, args.jobs,
        args.timeout, command)
    return 0


def check_rings(args):
    from .checks.rings import main

    return main([args.gds] + ([args.cell] if args.cell else [])
                + ["--nmos-supply", args.nmos_supply, "--pmos-supply", args.pmos_supply])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hasmo")
    commands = parser.add_subparsers(dest="command", required=True)

    draw = commands.add_parser("layout", help="draw cells into GDS and write their schematics")
    draw.add_argument("--design", required=True,
                      help="TOML file of cell sizes, or the sized design ota.json")
    draw.add_argument("--gds", default="build/gds")
    draw.add_argument("--cells", default="cells")
    draw.add_argument("--suffix", default="", help="appended to every cell name")
    draw.add_argument("names", nargs="*")
    draw.set_defaults(run=layout)

    sweep = commands.add_parser("characterise", help="device and passive tables in ngspice")
    sweep.add_argument("--out", default="build/devices")
    sweep.add_argument("--doc", default="build/devices/doc", help="generated tables and plots")
    sweep.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    sweep.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    sweep.add_argument("--lengths", nargs="+", type=float, default=list(LENGTHS))
    sweep.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    sweep.add_argument("--temps", nargs="+", type=float, default=list(TEMPS))
    sweep.add_argument("--kit", default="sky130A")
    sweep.add_argument("--no-passives", action="store_true")
    sweep.set_defaults(run=characterise)

    sizing = commands.add_parser("size", help="size the OTA and cgm_bias from the tables")
    sizing.add_argument("design", nargs="?", default="designs/ota.toml")
    sizing.add_argument("--out", default="build/design")
    sizing.add_argument("--limits", default="signoff/ota.limits.toml")
    sizing.add_argument("--tables", default="build/devices")
    sizing.add_argument("--kit", default="sky130A")
    sizing.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                        help="worker processes for the checks at every point")
    sizing.add_argument("--pending", default="signoff/pending",
                        help="a slew reading under its row is written while this list holds "
                             "ota:spec:slew_rate/schematic")
    sizing.set_defaults(run=size)

    routes = commands.add_parser("study", help="the slew study: routes sized over their "
                                 "variants, the best of each run in ngspice")
    routes.add_argument("study", nargs="?", default="designs/study.toml")
    routes.add_argument("--out", default="build/study")
    routes.add_argument("--limits", default="signoff/ota.limits.toml")
    routes.add_argument("--tables", default="build/devices")
    routes.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    routes.add_argument("--pending", default="signoff/pending")
    routes.add_argument("--routes", nargs="+", help="the routes to run, by name")
    routes.add_argument("--variants", nargs="+", type=int,
                        help="the variants to size, by number, of each route run")
    routes.add_argument("--reuse", action="store_true",
                        help="keep a variant that an earlier run sized with the same overrides")
    routes.add_argument("--no-simulate", action="store_true",
                        help="size and judge the variants without running ngspice")
    routes.set_defaults(run=study)

    writer = commands.add_parser("netlist", help="schematics of ota and cgm_bias from ota.json")
    writer.add_argument("--design", default="build/design/ota.json")
    writer.add_argument("--out", default="build/netlist")
    writer.add_argument("--topology",
                        help="description of the connections, by default the one that "
                             "designs/ota.toml names")
    writer.set_defaults(run=netlist)

    compare = commands.add_parser("predictions",
                                  help="predicted figures against the schematic in signoff sim")
    compare.add_argument("--predictions", default="build/design/predictions.csv")
    compare.add_argument("--limits", default="signoff/ota.limits.toml")
    compare.add_argument("--config", default="signoff/ota.toml")
    compare.add_argument("--out", default="build/design/predictions_vs_schematic.csv")
    compare.add_argument("--runs", default="build/design/schematic_sim",
                         help="signoff sim folders, one for each point, emptied by signoff")
    compare.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    compare.add_argument("--pending", default="signoff/pending",
                         help="rows hasmo:predict:ota:FIGURE/CORNER_VDD_TEMP list the misses, "
                              "FIGURE/all_points those of --all-points")
    compare.add_argument("--all-points", action="store_true",
                         help="no simulation: the predictions against the schematic values of "
                              "the sign-off run at every point of the limits")
    compare.add_argument("--values", default="build/signoff/ota/spec/values.csv",
                         help="the sign-off run's values, read with --all-points")
    compare.set_defaults(run=predictions)

    rest = commands.add_parser("boost-rest", help="the boost's output currents at rest at every "
                               "point and sample, and the small-signal figures without the boost")
    rest.add_argument("--design", default="designs/ota.toml",
                      help="the sizing input whose topology names the boost outputs")
    rest.add_argument("--config", default="signoff/ota.toml")
    rest.add_argument("--limits", default="signoff/ota.limits.toml")
    rest.add_argument("--out", default="build/boost_rest",
                      help="configurations, the schematic without the boost and the runs")
    rest.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    rest.set_defaults(run=boost_rest)

    sampled = commands.add_parser("mismatch-draw",
                                  help="the rejection bench under mismatch in signoff sim, with "
                                       "each row's worst sample and the line of the samples")
    sampled.add_argument("--samples", type=int, default=100)
    sampled.add_argument("--seed", type=int, default=20261226)
    sampled.add_argument("--config", default="signoff/ota.toml")
    sampled.add_argument("--limits", default="signoff/ota.limits.toml")
    sampled.add_argument("--design", default="designs/ota.toml",
                         help="sizing input whose mismatch_sigmas sets the line")
    sampled.add_argument("--out", default="build/mismatch",
                         help="samples.json, and signoff sim's folder sim, emptied by signoff")
    sampled.add_argument("--timeout", type=float, default=SIGNOFF_TIMEOUT,
                         help="seconds that the signoff sim run may take")
    sampled.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    sampled.set_defaults(run=mismatch_draw)

    rings = commands.add_parser("check-rings", help="guard-ring check of a GDS cell")
    rings.add_argument("gds")
    rings.add_argument("cell", nargs="?")
    rings.add_argument("--nmos-supply", default="vss")
    rings.add_argument("--pmos-supply", default="vdd")
    rings.set_defaults(run=check_rings)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (LayoutError, KitError, SpiceError, ExtractionError, PassiveError, MismatchError,
            TableError, ModelError, DesignError, NetlistError, PredictionError, StudyError,
            BoostRestError, SampleError, OSError) as error:
        print(f"hasmo {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
