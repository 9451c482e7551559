import argparse
import sys

from .layout.draw import LayoutError
from .layout.tech import KitError


def layout(args):
    from .layout.cells import build

    cells = build(args.design, args.gds, args.cells, args.names or None, args.suffix)
    for cell in cells:
        print(f"{cell.name}: {args.gds}/{cell.name}.gds {args.cells}/{cell.name}.spice")
    return 0


def check_rings(args):
    from .checks.rings import main

    return main([args.gds] + ([args.cell] if args.cell else [])
                + ["--nmos-supply", args.nmos_supply, "--pmos-supply", args.pmos_supply])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hasmo")
    commands = parser.add_subparsers(dest="command", required=True)

    draw = commands.add_parser("layout", help="draw cells into GDS and write their schematics")
    draw.add_argument("--design", default="designs/ota.toml")
    draw.add_argument("--gds", default="build/gds")
    draw.add_argument("--cells", default="cells")
    draw.add_argument("--suffix", default="", help="appended to every cell name")
    draw.add_argument("names", nargs="*")
    draw.set_defaults(run=layout)

    rings = commands.add_parser("check-rings", help="guard-ring check of a GDS cell")
    rings.add_argument("gds")
    rings.add_argument("cell", nargs="?")
    rings.add_argument("--nmos-supply", default="vss")
    rings.add_argument("--pmos-supply", default="vdd")
    rings.set_defaults(run=check_rings)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (LayoutError, KitError, OSError) as error:
        print(f"hasmo {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
