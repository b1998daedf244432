"""python -m tauquench.layout --kit sky130 --netlist NETLIST --cell CELL --out FOLDER"""

import argparse
import sys
import time

from .. import kits
from . import build, devices, magic, netlist, placer, router, spacing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tauquench.layout",
                                     description="Draw a flat transistor netlist as a Magic layout inside a double guard ring.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", help="the .subckt to draw (default: the only one)")
    parser.add_argument("--out", required=True, help="folder for the .mag, .gds, scripts and logs")
    parser.add_argument("--floorplan", help="TOML with net weights, and optionally rows = [[device names], ...] "
                                            "bottom row first")
    parser.add_argument("--rows", type=int, help="number of rows of thick devices (default: the best of several)")
    parser.add_argument("--steps", type=int, help="annealing steps per plan (default: 60 per thick device)")
    parser.add_argument("--seed", type=int, default=1, help="annealing seed")
    parser.add_argument("--jobs", type=int, default=2, help="processes for the annealing runs")
    parser.add_argument("--drc", action="store_true", help="also count Magic's full DRC errors")
    parser.add_argument("--rows-out", help="write the rows of thick devices that the layout uses, as a TOML entry of "
                                           "the floorplan's [kit_rows] table")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        kit = kits.load(args.kit)
        if "layout" not in kit.table:
            raise build.LayoutError(f"kit {args.kit} has no [layout] table")
        floorplan = placer.read_hint(args.floorplan, args.kit) if args.floorplan else None
        result = build.build(kit, args.netlist, args.cell, args.out, floorplan=floorplan, rows=args.rows,
                             check=args.drc, steps=args.steps, seed=args.seed, jobs=args.jobs)
    except (kits.KitError, netlist.NetlistError, devices.DeviceError, placer.PlacementError, magic.MagicError,
            router.RoutingError, spacing.RuleError, build.LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    plan = result.plan
    if args.rows_out:
        with open(args.rows_out, "w") as handle:
            handle.write(rows_entry(args.kit, plan))
    width, height = plan.size
    counts = [f"{len(row.parts)}{row.kind}" for row in plan.rows]
    print(f"layout {result.cell}: back end Magic {magic.version()} (batch, -dnull), kit {args.kit}")
    print(f"  devices   {result.parts} drawn by the kit generators in rows of {' '.join(counts)}, bottom first")
    print(f"  routing   {' '.join(str(c.count) for c in plan.channels)} tracks per channel, "
          f"{len(plan.columns)} metal3 columns, {len(plan.jogs)} jogs")
    print(f"  size      {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    for note in result.notes:
        print(f"  note      {note}")
    if result.drc >= 0:
        print(f"  drc       Magic full rules: {result.drc} errors")
        for count, why in result.drc_why:
            print(f"            {count:>5}  {why}")
    print(f"  wrote     {result.mag} and {result.gds}")
    print(f"  time      {result.seconds['devices']:.1f} s devices, {result.seconds['placement']:.1f} s placement, "
          f"{result.seconds['layout']:.1f} s layout, "
          f"{time.time() - started:.1f} s in all")
    return 0


def rows_entry(kit, plan):
    """The thick rows of a plan, bottom first, as the floorplan's [kit_rows] entry for kit, each part by its name."""
    lines = [f"{kit} = ["]
    for row in plan.rows:
        if not any(part.thick for part in row.parts):
            continue
        lines.append("    [" + ", ".join(f'"{part.name}"' for part in row.parts) + "],")
    lines.append("]")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
