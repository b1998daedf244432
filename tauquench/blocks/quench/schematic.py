"""Renders the quench front end schematic from the kit map and the sizing script's sizes."""

import argparse
import json
from pathlib import Path
from types import SimpleNamespace

import jinja2

from tauquench import kits

TEMPLATE = "quench_frontend.spice.j2"
ROLES = ("thick_nmos", "thick_pmos", "core_nmos", "core_pmos")


def render(kit_name: str, sizes: dict) -> str:
    kit = kits.load(kit_name)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    devices = {name: SimpleNamespace(**values) for name, values in sizes.items()}
    models = {role: kit.model(role) for role in ROLES}
    return environment.get_template(TEMPLATE).render(kit=kit_name, sizes=devices, models=models)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizes", required=True, help="sizes.json written by the sizing script")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    sizes = json.loads(Path(args.sizes).read_text())["devices"]
    text = render(args.kit, sizes)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
