"""python -m tauquench.primitives --kit sky130 --out FOLDER [NAME ...]"""

import argparse
import sys
import time

from tauquench import kits
from tauquench.layout import build, devices, magic, netlist, placer, router, spacing

from . import instances
from .cells import PrimitiveError, write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tauquench.primitives",
                                     description="Netlist and layout of the signed-off instance of each primitive.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True, help="folder for the .spice, .mag, .gds, scripts and logs")
    parser.add_argument("--backend", choices=("magic", "klayout"), default="magic")
    parser.add_argument("names", nargs="*", help=f"instances (default: all of {', '.join(instances.NAMES)})")
    args = parser.parse_args(argv)

    status = 0
    try:
        kit = kits.load(args.kit)
        rules = build.internal(kit.layout())
    except kits.KitError as error:
        print(f"primitives: {error}", file=sys.stderr)
        return 1
    for name in args.names or instances.NAMES:
        started = time.time()
        try:
            primitive = instances.make(name, kit, rules)
            written = write(kit, primitive, args.out, args.backend)
        except (PrimitiveError, netlist.NetlistError, devices.DeviceError, placer.PlacementError, magic.MagicError,
                router.RoutingError, spacing.RuleError, build.LayoutError) as error:
            print(f"primitive {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"primitive {name} ({primitive.family}): {written.backend}, kit {args.kit}, "
              f"{time.time() - started:.1f} s")
        print(f"  {primitive.about}")
        print(f"  wrote {written.spice} and {written.gds}")
    return status


if __name__ == "__main__":
    sys.exit(main())
