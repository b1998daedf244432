"""Renders the quench front end schematic from the kit map and the sizing script's sizes."""

import argparse
import json
import re
from pathlib import Path
from types import SimpleNamespace

import jinja2

from tauquench import kits

HERE = Path(__file__).parent
TEMPLATE = "quench_frontend.spice.j2"
ROLES = kits.ROLES
DEVICE_CALL = re.compile(r'\{\{ m\("(\w+)", "[^"]*", "(\w+)"\) \}\}')


class SchematicError(Exception):
    pass


def device_roles(text: str | None = None) -> dict:
    """Every device of the template with its kit role, read from the template itself."""
    if text is None:
        text = (HERE / TEMPLATE).read_text()
    calls = DEVICE_CALL.findall(text)
    if not calls:
        raise SchematicError("the template places no device")
    roles = dict(calls)
    if len(roles) != len(calls):
        doubled = sorted({name for name, _ in calls if [n for n, _ in calls].count(name) > 1})
        raise SchematicError("devices placed twice: " + ", ".join(doubled))
    unknown = sorted(f"{name} ({role})" for name, role in roles.items() if role not in ROLES)
    if unknown:
        raise SchematicError("devices with no kit role: " + ", ".join(unknown))
    return roles


def render(kit_name: str, sizes: dict) -> str:
    kit = kits.load(kit_name)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(HERE),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    devices = {name: SimpleNamespace(**values) for name, values in sizes.items()}
    models = {role: kit.model(role) for role in ROLES}
    return environment.get_template(TEMPLATE).render(kit=kit_name, sizes=devices, models=models,
                                                     unit=kit.table["models"]["length_unit"],
                                                     fingers=kit.table["models"]["fingers"])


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
