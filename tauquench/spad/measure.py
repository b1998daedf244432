import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FAILURE_PATTERNS = (
    r"timestep too small",
    r"aborted",
    r"\berror\b",
    r"singular matrix",
    r"iteration limit",
    r"stepping failed",
    r"no convergence",
)


class MeasureError(Exception):
    pass


@dataclass
class Fit:
    tau: float
    final: float
    amplitude: float
    residual: float  # rms misfit relative to the amplitude
    points: int


# NGSPICE

def run_ngspice(deck: str | Path, env: dict | None = None, timeout: float = 300.0,
                executable: str = "ngspice") -> str:
    """Run one deck in batch mode in its own directory and return the log."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"deck {deck} is missing")
    program = shutil.which(executable)
    if program is None:
        raise MeasureError(f"{executable} is not on PATH")

    run_env = dict(os.environ)
    run_env.update(env or {})
    run_env["OMP_NUM_THREADS"] = "1"

    try:
        result = subprocess.run([program, "-b", deck.name], cwd=deck.parent, env=run_env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: ngspice did not finish within {timeout:g} s") from None

    log = result.stdout + result.stderr
    tail = "\n".join(log.splitlines()[-20:])
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}\n{tail}")
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, log, re.IGNORECASE)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
            raise MeasureError(f"{deck.name}: ngspice reported '{line.strip()}'\n{tail}")
    return log


# RAW FILES

def _header(data: bytes, offset: int) -> tuple[dict, list[str], int, bool]:
    fields = {}
    names = []
    position = offset
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError("raw file header ends early")
        line = data[position:end].decode("ascii", errors="strict").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            return fields, names, position, line == "Binary:"
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"raw file variable line '{line}' is garbled")
            names.append(parts[1].lower())
            continue
        if line == "Variables:":
            in_variables = True
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"raw file header line '{line}' is garbled")
        fields[key.strip().lower()] = value.strip()


def read_raw(path: str | Path, plot: str | None = None) -> dict[str, np.ndarray]:
    """Vectors of one plot of an ngspice raw file (binary or ASCII, real data).

    The plot is the first whose name contains `plot` (case-insensitive), or the last one.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"raw file {path} is missing") from None
    if not data.startswith(b"Title:"):
        raise MeasureError(f"raw file {path} does not start with a Title line")

    plots = []
    offset = 0
    try:
        while offset < len(data):
            fields, names, offset, binary = _header(data, offset)
            if "complex" in fields.get("flags", ""):
                raise MeasureError(f"raw file {path}: complex data is not supported")
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
            if count != len(names) or count == 0:
                raise MeasureError(f"raw file {path}: {len(names)} variables listed, {count} declared")
            if binary:
                size = 8 * count * points
                block = data[offset:offset + size]
                if len(block) != size:
                    raise MeasureError(f"raw file {path}: data ends after {len(block)} of {size} bytes")
                values = np.frombuffer(block, dtype="<f8").reshape(points, count)
                offset += size
            else:
                end = data.find(b"Title:", offset)
                end = len(data) if end < 0 else end
                tokens = data[offset:end].split()
                if len(tokens) != points * (count + 1):
                    raise MeasureError(f"raw file {path}: {len(tokens)} values for {points} points")
                table = np.array(tokens, dtype=object).reshape(points, count + 1)
                values = table[:, 1:].astype(float)
                offset = end
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"raw file {path}: data contains values that are not finite")
            plots.append((fields.get("plotname", ""), dict(zip(names, values.T.copy()))))
    except (KeyError, ValueError, UnicodeDecodeError) as error:
        raise MeasureError(f"raw file {path} is garbled: {error}") from None

    if plot is None:
        return plots[-1][1]
    for name, vectors in plots:
        if plot.lower() in name.lower():
            return vectors
    raise MeasureError(f"raw file {path} has no plot named like '{plot}'")


def vector(vectors: dict, name: str) -> np.ndarray:
    """A vector by its raw-file name, or a node voltage by its bare node name."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"vector '{name}' is not in the raw file")


# WAVEFORMS

def _same_length(time: np.ndarray, values: np.ndarray) -> None:
    if len(time) != len(values):
        raise MeasureError(f"time and value lengths differ ({len(time)} and {len(values)})")


def window(time: np.ndarray, start: float, stop: float) -> np.ndarray:
    mask = (time >= start) & (time <= stop)
    return np.flatnonzero(mask)


def fit_exponential(time: np.ndarray, values: np.ndarray, start: float, stop: float,
                    max_residual: float = 0.02) -> Fit:
    """Fit values = final + amplitude * exp(-(t - start) / tau) between start and stop."""
    _same_length(time, values)
    index = window(time, start, stop)
    if len(index) < 6:
        raise MeasureError(f"only {len(index)} points between {start:.4g} s and {stop:.4g} s")
    t = time[index] - time[index[0]]
    v = values[index]
    span = t[-1]
    if span <= 0:
        raise MeasureError("fit window has no extent")

    def misfit(tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
        return float(np.sum((basis @ coefficients - v) ** 2)), coefficients

    # Coarse grid, then golden-section refinement
    grid = np.geomspace(span / 1000.0, span * 10.0, 121)
    errors = [misfit(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError("time constant is not resolved inside the fit window")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if misfit(np.exp(a))[0] < misfit(np.exp(b))[0]:
            high = b
        else:
            low = a
    tau = float(np.exp(0.5 * (low + high)))
    error, (final, amplitude) = misfit(tau)

    if amplitude == 0 or not np.isfinite(amplitude):
        raise MeasureError("fit window holds no exponential")
    residual = float(np.sqrt(error / len(t)) / abs(amplitude))
    if residual > max_residual:
        raise MeasureError(f"waveform is not a single exponential (misfit {residual:.3%} of the step)")
    return Fit(tau=tau, final=float(final), amplitude=float(amplitude), residual=residual, points=len(t))


def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool = True,
             after: float | None = None) -> float:
    """First time after `after` at which values cross level in the given direction."""
    _same_length(time, values)
    start = 0 if after is None else int(np.searchsorted(time, after))
    for i in range(max(start, 1), len(time)):
        before, now = values[i - 1], values[i]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return float(time[i - 1] + (level - before) / (now - before) * (time[i] - time[i - 1]))
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:.4g}")


def release(time: np.ndarray, current: np.ndarray, after: float, floor: float) -> tuple[float, float]:
    """Last sample of an avalanche before its current drops below floor, as (time, current)."""
    _same_length(time, current)
    start = max(int(np.searchsorted(time, after)), 1)
    started = False
    for i in range(start, len(time)):
        if current[i] >= floor:
            started = True
        elif started:
            return float(time[i - 1]), float(current[i - 1])
    if not started:
        raise MeasureError(f"no avalanche after {after:.4g} s")
    raise MeasureError(f"avalanche after {after:.4g} s never released")


# CHECKS

def check_ratio(name: str, measured: float, expected: float, tolerance: float) -> float:
    """Relative error of measured against expected, failing beyond tolerance."""
    if not (np.isfinite(measured) and np.isfinite(expected)) or expected == 0:
        raise MeasureError(f"{name}: cannot compare {measured!r} with {expected!r}")
    error = measured / expected - 1.0
    if abs(error) > tolerance:
        raise MeasureError(f"{name}: {measured:.4g} against {expected:.4g} is off by {error:+.2%}, "
                           f"limit {tolerance:.0%}")
    return error
