"""Bench decks of the quench front end, rendered per kit for signoff."""

import argparse
import json
import math
from pathlib import Path

import jinja2
import numpy as np

from tauquench import kits, spad
from tauquench.benches import stress

HERE = Path(__file__).parent
BENCHES = ("photon", "static", "mismatch", "dark", "startup", "hold", "rearm", "rate")
CELL = "quench_frontend"
HOLD_CODES = (("00", 0, 0, "t_dead_ns"), ("01", 1, 0, "t_dead_h1_ns"), ("10", 0, 1, "t_dead_h2_ns"),
              ("11", 1, 1, "t_dead_h3_ns"))
T_PHOTON_NS = 2000.0  # after the detector's restore has settled from power-up
GRID_FINE = (-0.1, 4.0, 0.05)  # ns: from, to and pitch of the breakpoints around a photon
GRID_COARSE = (4.0, 100.0, 0.5)
# At VEX of 1.0 V and more OUT rises within 1.5 ns, so benches that run there need the fine grid only
# to 2 ns, and with HOLD 00 nothing that they measure lies past the shortest setting's run.
GRID_FINE_SHORT = (-0.1, 2.0, 0.05)
GRID_POWER_UP = ((2.0, 50.0, 2.0), (99.0, 111.0, 1.0))  # ns from zero: supply ramps and the HOLD step
DARK_US = 1000.0
READY_US = 5.0  # stated ready time after both supplies are in range
STARTUP_RAMPS = ((10.0, 0, "100n"), (10.0, 1, "100n"), (1000.0, 0, "500n"), (1000.0, 1, "500n"))  # us, order, step
RAMP_PHOTON = 0.4  # share of the second supply's ramp at which the ramp photon arrives
NEXT_NS = 20.0  # second photon after the first, at the dead-time limit
SETTLE_MV = 10
SLOW_HOLD_FACTOR = 2.0  # slowest corner against the hand figure at tt, with margin
DEAD_MARGIN_NS = 20.0
LATE_SHARE = 0.9  # late photon of the hold bench, as a share of the hold
PULSE_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)  # re-arm probes across the recharge pulse
AFTER_FALL_NS = (0.1, 0.5, 1.0, 2.0)  # re-arm probes after OUT falls
LATE_DEAD_TIMES = 3  # re-arm bench: a last photon this many dead times after each probe
MIRROR = (4, 8)  # um, thick PMOS of the row's mirror, large for a small mismatch
CASCODE_BIAS = (0.5, 20)  # um, narrow diode that sets the mirror's cascode gates
RATE_COUNTS = {"train": 12, "random": 16}  # photons of the rate bench's two runs
RATE_GAP_NS = 1.0  # photon after the previous dead time ends
RATE_WAIT_NS = 10.0  # mean of the random run's exponential waits on top of the gap
RATE_SEED = 1
RATE_FINE = (-0.1, 2.0, 0.05)  # ns from each photon
RATE_COARSE = 20  # breakpoints from the fine grid's end to 0.2 ns before the next photon
RATE_LOOK_NS = 5.0  # window for the OUT edge after each photon


class BenchError(Exception):
    pass


def window(spans=(GRID_FINE, GRID_COARSE)) -> list[str]:
    """Breakpoint offsets from a photon, fine through the edge and coarser through the hold."""
    offsets = []
    for start, stop, pitch in spans:
        count = round((stop - start) / pitch)
        offsets += [start + k * pitch for k in range(count)]
    return [f"{offset * 1000:+.0f}p" for offset in offsets]


def rate_times() -> dict:
    """Photon times and breakpoints of the rate bench, as expressions of the measured period.

    Every time is a whole number of 10 ps, so that six digits of a time passed on as a string keep it."""
    count = max(RATE_COUNTS.values())
    waits = np.round(np.random.default_rng(RATE_SEED).exponential(RATE_WAIT_NS, count - 1), 2)
    total = np.concatenate([[0.0], np.cumsum(waits)])
    photons = [f"tphoton+{k}*period+random*{total[k]:.2f}n" for k in range(count)]
    start, stop, pitch = RATE_FINE
    fine = [start + k * pitch for k in range(round((stop - start) / pitch))]
    grid = []
    for k, photon in enumerate(photons):
        grid += [f"{photon}{offset * 1000:+.0f}p" for offset in fine]
        if k + 1 < count:
            span = f"(period+random*{waits[k]:.2f}n-{stop + 0.2:g}n)"
            grid += [f"{photon}+{stop:g}n+{j}*{span}/{RATE_COARSE}" for j in range(RATE_COARSE)]
    return {"rate_photons": photons, "rate_grid": grid, "rate_waits": [f"{value:.2f}n" for value in total[1:]]}


def check_positive(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} {value!r} is not a positive number")
    return value


def positive(sizes: dict, key: str, what: str) -> float:
    try:
        value = sizes["figures"][key]
    except KeyError:
        raise BenchError(f"sizes file has no {what}") from None
    return check_positive(value, what)


def context(kit_name: str, sizes: dict, cell: stress.Cell | None = None) -> dict:
    kit = kits.load(kit_name, check_paths=False)
    parameters = spad.parameters()
    try:
        holds = sizes["figures"]["hold_ns_tt_hand"]
    except KeyError:
        raise BenchError("sizes file has no hand hold figures") from None
    if len(holds) != len(HOLD_CODES):
        raise BenchError(f"sizes file gives {len(holds)} hold figures, expected {len(HOLD_CODES)}")
    for hold in holds:
        check_positive(hold, "hold figure")
    out_load = positive(sizes, "out_load_ff", "load on OUT")
    ibias = positive(sizes, "ibias_ua", "IBIAS current")
    row_pixels = positive(sizes, "row_pixels", "pixel count of the row")
    settings = []
    stops = [T_PHOTON_NS + SLOW_HOLD_FACTOR * hold + DEAD_MARGIN_NS for hold in holds]
    for (code, hold0, hold1, dead_name), hold, t_stop in zip(HOLD_CODES, holds, stops):
        settings.append({
            "code": code, "hold0": hold0, "hold1": hold1, "dead_name": dead_name, "second": code == "00",
            "t_stop": f"{t_stop:.10g}n",
            "t_stop_second": f"{t_stop + SLOW_HOLD_FACTOR * hold + DEAD_MARGIN_NS:.10g}n",
        })
    vbd = parameters["vbd"]
    longest_stop = max(stops)
    cut = math.ceil((stops[0] - T_PHOTON_NS) / GRID_COARSE[2]) * GRID_COARSE[2]
    short_window = window((GRID_FINE_SHORT, (GRID_FINE_SHORT[1], cut, GRID_COARSE[2])))
    fine_only = [offset for offset in window(((GRID_FINE_SHORT[1], GRID_FINE[1], GRID_FINE[2]),))
                 if offset not in short_window]
    far_window = [f"{offset}+far" for offset in fine_only + window(((cut, GRID_COARSE[1], GRID_COARSE[2]),))]
    rearm_points = [{"label": f"{share:.0%} of the way through the recharge pulse",
                     "expression": f"t_rch_on + {share:g}*pulse", "group": "rearm"} for share in PULSE_SHARES]
    rearm_points += [{"label": f"{after:g} ns after OUT falls", "expression": f"t_fall + {after:g}n", "group": "rearm"}
                     for after in AFTER_FALL_NS]
    rearm_points.append({"label": "halfway from the end of the pulse to OUT falling",
                         "expression": "t_rch_off + 0.5*(t_fall - t_rch_off)", "group": "gap"})
    return {
        "kit": kit_name,
        "settings": settings,
        "t_photon": f"{T_PHOTON_NS:.10g}n",
        "t_stop_mismatch": f"{T_PHOTON_NS + 10:.10g}n",
        "second_window": "4n",
        "step": "10p",
        "max_step": "20n",
        "photon_window": window(),
        "short_window": short_window,
        "short_end": f"{cut:g} ns",
        "long_window": short_window + window(((cut, GRID_COARSE[1], GRID_COARSE[2]),)),
        "far_window": far_window,
        "power_up_window": window(GRID_POWER_UP),
        "out_load": f"{out_load:g}f",
        "vbd": f"{vbd:g}",
        "cathode": f"{{{vbd:g}+vex}}",
        "t_armed": "10u",
        "t_window": "9u",
        "t_settled": "1u",
        "static_max_step": "100n",
        "ibias": f"{ibias:g}u",
        "dark_label": f"{DARK_US / 1000:g} ms",
        "t_first_look": f"{T_PHOTON_NS + 10:.10g}n",
        "t_dark_armed": f"{T_PHOTON_NS + 1000:.10g}n",
        "t_before_dark": f"{T_PHOTON_NS + DARK_US * 1000 - 1:.10g}n",
        "t_dark_photon": f"{T_PHOTON_NS + DARK_US * 1000:.10g}n",
        "t_stop_dark": f"{T_PHOTON_NS + DARK_US * 1000 + 10:.10g}n",
        "dark_max_step": "500n",
        "ramps": [(f"{ramp:g}u", order, step, f"{2 * ramp + READY_US + 0.1:.10g}u")
                  for ramp, order, step in STARTUP_RAMPS],
        "ramp_photon_fraction": RAMP_PHOTON,
        "vddh_min": kit.supply("vddh")["min"],
        "vddl_min": kit.supply("vddl")["min"],
        "t_ready": f"{READY_US:g}u",
        "t_next": f"{NEXT_NS:g}n",
        "settle_mv": SETTLE_MV,
        "trig_level": "1m",  # V on TRIG, 0.01 ps into the photon edge
        "row_pixels": row_pixels,
        "t_stop_longest": f"{longest_stop:.10g}n",
        "late_share": LATE_SHARE,
        "rearm_points": rearm_points,
        "late_dead_times": LATE_DEAD_TIMES,
        "edge_window": "10n",
        "rearm_max_step": "20n",
        "thick_pmos": kit.model("thick_pmos"),
        "mirror_w": f"{MIRROR[0]:g}{kit.table['models']['length_unit']}",
        "mirror_l": f"{MIRROR[1]:g}{kit.table['models']['length_unit']}",
        "bias_w": f"{CASCODE_BIAS[0]:g}{kit.table['models']['length_unit']}",
        "bias_l": f"{CASCODE_BIAS[1]:g}{kit.table['models']['length_unit']}",
        "fingers": kit.table["models"]["fingers"],
        "stress_pairs": lambda nodes: stress.deck_pairs(cell, nodes.split()) if cell else None,
        "rate_counts": RATE_COUNTS,
        "rate_gap": f"{RATE_GAP_NS:g}n",
        "rate_look": f"{RATE_LOOK_NS:g}n",
        "rate_coarse": RATE_COARSE,
        "rate_single_stop": settings[0]["t_stop"],
        "rate_period_guess": f"{DEAD_MARGIN_NS:g}n",
        **rate_times(),
    }


def render(kit_name: str, sizes: dict, bench: str, netlist: str | None = None) -> str:
    """One deck. With the cell's netlist, the photon, hold, rearm and startup decks also sweep its stress pairs."""
    if bench not in BENCHES:
        raise BenchError(f"unknown bench '{bench}'")
    cell = None
    if netlist is not None:
        try:
            cell = stress.read_cell(netlist, CELL, kits.load(kit_name, check_paths=False))
        except (stress.StressError, kits.KitError) as error:
            raise BenchError(f"stress pairs: {error}") from None
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(f"{bench}.spice.j2").render(**context(kit_name, sizes, cell))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--netlist", required=True, help="schematic netlist of the cell, for the stress pairs")
    parser.add_argument("--out", required=True, help="folder for the decks")
    args = parser.parse_args(argv)
    sizes = json.loads(Path(args.sizes).read_text())
    netlist = Path(args.netlist).read_text()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (out / f"{bench}.sp").write_text(render(args.kit, sizes, bench, netlist))
    spad.render(out.parent / "spice" / "spad_standin.spice")


if __name__ == "__main__":
    main()
