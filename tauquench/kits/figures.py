"""Threshold voltage and current factor of the kit's four devices at every locked corner, read off ngspice."""

import argparse
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tauquench import kits
from tauquench.spad.measure import MeasureError, run_ngspice

ROLES = kits.ROLES
WIDTH = 5.0
VTH_CURRENT = 100e-9  # constant-current threshold, per square
OVERDRIVE = {"thick": 1.0, "core": 0.5}


@dataclass
class Figure:
    role: str
    corner: str
    vth: float  # magnitude, V
    beta: float  # current factor per square at the stated overdrive, A/V2


def corners(kit_name: str, root: Path | None = None) -> list[dict]:
    return kits.locked_corners(kit_name, root)


def _supply(kit, role, corner):
    if role.startswith("thick"):
        return float(corner["params"]["vddh"])
    return float(corner["vdd"])


def deck(kit, corner: dict) -> tuple[str, list]:
    lines = [f"* device figures, {kit.name} {corner['name']}"]
    lines += kit.model_lines(corner["process"])
    lines.append(f".temp {corner['temp']}")
    sweeps = []
    unit = kit.table["models"]["length_unit"]
    for index, role in enumerate(ROLES):
        device = kit.device(role)
        length = float(device.get("l_min_rated", device["l_min"]))
        supply = _supply(kit, role, corner)
        p_type = role.endswith("pmos")
        gate, drain = f"g{index}", f"d{index}"
        if p_type:
            lines.append(f"X{index} {drain} {gate} s{index} s{index} {device['model']} w={WIDTH}{unit} l={length}{unit}")
            lines.append(f"Vs{index} s{index} 0 {supply}")
            lines.append(f"Vd{index} {drain} 0 0")
        else:
            lines.append(f"X{index} {drain} {gate} 0 0 {device['model']} w={WIDTH}{unit} l={length}{unit}")
            lines.append(f"Vd{index} {drain} 0 {supply}")
        lines.append(f"Vg{index} {gate} 0 0")
        sweeps.append((index, role, supply, p_type, length))
    lines.append(".control")
    lines.append("set num_threads=1")
    for index, role, supply, p_type, length in sweeps:
        lines.append(f"dc Vg{index} 0 {supply} 0.005")
        lines.append(f"wrdata sweep{index}.txt i(Vd{index})")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", sweeps


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise MeasureError(f"sweep output {path.name} is missing")
    if not path.read_bytes().strip():
        raise MeasureError(f"sweep output {path.name} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"sweep output {path.name} does not parse: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise MeasureError(f"sweep output {path.name} has too few points")
    if not np.all(np.isfinite(data[:, :2])):
        raise MeasureError(f"sweep output {path.name} holds values that are not finite")
    return data[:, 0], np.abs(data[:, 1])


def extract(gate: np.ndarray, current: np.ndarray, supply: float, p_type: bool,
            squares: float, overdrive: float) -> tuple[float, float]:
    """Threshold magnitude and current factor from one gate sweep (gate voltage against ground)."""
    if len(gate) != len(current) or not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise MeasureError("gate and current sweeps differ in length or hold values that are not finite")
    vgs = supply - gate if p_type else gate
    order = np.argsort(vgs)
    vgs, current = vgs[order], current[order]
    target = VTH_CURRENT * squares
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("threshold current is not crossed inside the sweep")
    k = above[0]
    if current[k - 1] <= 0:
        raise MeasureError("current below the threshold is not positive, so it cannot be interpolated")
    fraction = (np.log(target) - np.log(current[k - 1])) / (np.log(current[k]) - np.log(current[k - 1]))
    vth = vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1])
    if vth + overdrive > vgs[-1]:
        raise MeasureError(f"overdrive {overdrive} V above a threshold of {vth:.3f} V exceeds the sweep")
    drive = np.interp(vth + overdrive, vgs, current)
    beta = 2.0 * drive / (squares * overdrive ** 2)
    return float(vth), float(beta)


def measure(kit_name: str, root: Path | None = None) -> list[Figure]:
    kit = kits.load(kit_name)
    figures = []
    for corner in corners(kit_name, root):
        with tempfile.TemporaryDirectory() as folder:
            text, sweeps = deck(kit, corner)
            deck_path = Path(folder) / "figures.sp"
            deck_path.write_text(text)
            kit.prepare_run_dir(folder)
            run_ngspice(deck_path, env=kit.env())
            for index, role, supply, p_type, length in sweeps:
                gate, current = read_sweep(Path(folder) / f"sweep{index}.txt")
                overdrive = OVERDRIVE[role.split("_")[0]]
                vth, beta = extract(gate, current, supply, p_type, WIDTH / length, overdrive)
                figures.append(Figure(role, corner["name"], vth, beta))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    print(f"# python -m tauquench.kits.figures --kit {args.kit}")
    print(f"# |Vth| at {VTH_CURRENT * 1e9:g} nA per square, |Vds| at the corner's supply; beta = 2 Id / (W/L Vov^2)")
    for figure in measure(args.kit):
        print(f"{figure.role:11s} {figure.corner:8s} vth = {figure.vth:.3f} V  beta = {figure.beta * 1e6:.1f} uA/V2")


if __name__ == "__main__":
    main()
