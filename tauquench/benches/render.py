"""Bench decks of the quench front end, rendered per kit for signoff."""

import argparse
import json
import math
from pathlib import Path

import jinja2

from tauquench import kits, spad

HERE = Path(__file__).parent
BENCHES = ("photon", "static", "mismatch")
HOLD_CODES = (("00", 0, 0, "t_dead_ns"), ("01", 1, 0, "t_dead_h1_ns"), ("10", 0, 1, "t_dead_h2_ns"),
              ("11", 1, 1, "t_dead_h3_ns"))
T_PHOTON_NS = 200.0
SLOW_HOLD_FACTOR = 2.0  # slowest corner against the hand figure at tt, with margin
DEAD_MARGIN_NS = 20.0


class BenchError(Exception):
    pass


def context(kit_name: str, sizes: dict) -> dict:
    kits.load(kit_name, check_paths=False)
    parameters = spad.parameters()
    try:
        holds = sizes["figures"]["hold_ns_tt_hand"]
    except KeyError:
        raise BenchError("sizes file has no hand hold figures") from None
    if len(holds) != len(HOLD_CODES):
        raise BenchError(f"sizes file gives {len(holds)} hold figures, expected {len(HOLD_CODES)}")
    for hold in holds:
        if isinstance(hold, bool) or not isinstance(hold, (int, float)) or not math.isfinite(hold) or hold <= 0:
            raise BenchError(f"hold figure {hold!r} is not a positive number of ns")
    try:
        out_load = sizes["figures"]["out_load_ff"]
    except KeyError:
        raise BenchError("sizes file has no load on OUT") from None
    if isinstance(out_load, bool) or not isinstance(out_load, (int, float)) or not math.isfinite(out_load) or out_load <= 0:
        raise BenchError(f"load on OUT {out_load!r} is not a positive number of fF")
    settings = []
    for (code, hold0, hold1, dead_name), hold in zip(HOLD_CODES, holds):
        t_stop = T_PHOTON_NS + SLOW_HOLD_FACTOR * hold + DEAD_MARGIN_NS
        settings.append({
            "code": code, "hold0": hold0, "hold1": hold1, "dead_name": dead_name, "second": code == "00",
            "t_stop": f"{t_stop:g}n",
            "t_stop_second": f"{t_stop + SLOW_HOLD_FACTOR * hold + DEAD_MARGIN_NS:g}n",
        })
    vbd = parameters["vbd"]
    return {
        "kit": kit_name,
        "settings": settings,
        "t_photon": f"{T_PHOTON_NS:g}n",
        "t_stop_mismatch": f"{T_PHOTON_NS + 10:g}n",
        "second_window": "4n",
        "step": "10p",
        "max_step": "50p",
        "out_load": f"{out_load:g}f",
        "vbd": f"{vbd:g}",
        "cathode": f"{{{vbd:g}+vex}}",
        "t_armed": "10u",
        "t_window": "9u",
        "t_settled": "1u",
        "static_max_step": "5n",
    }


def render(kit_name: str, sizes: dict, bench: str) -> str:
    if bench not in BENCHES:
        raise BenchError(f"unknown bench '{bench}'")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(f"{bench}.spice.j2").render(**context(kit_name, sizes))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--out", required=True, help="folder for the decks")
    args = parser.parse_args(argv)
    sizes = json.loads(Path(args.sizes).read_text())
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (out / f"{bench}.sp").write_text(render(args.kit, sizes, bench))
    spad.render(out.parent / "spice" / "spad_standin.spice")


if __name__ == "__main__":
    main()
