"""Where a bench run spends its time: ngspice's own statistics per analysis and per interval around the photons."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DECK = "run.sp"
EDGE_NS = (-0.1, 4.0)  # from a photon, as the benches' fine time grid
HOLD_NS = 100.0  # end of the coarse grid after a photon
TRIG_LEVEL = 0.5  # V on TRIG, half of the stand-in's trigger pulse
INTERVALS = ("settle", "edge", "hold", "quiet")
MARK = "profile_mark"
STATISTICS = {
    "elapsed": r"Total elapsed time \(seconds\) = (\S+)",
    "points": r"Transient timepoints = (\S+)",
    "accepted": r"Accepted timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
    "analysis": r"Transient analysis time = (\S+)",
}
TRAN = re.compile(r"^\s*tran\s", re.IGNORECASE)
END = re.compile(r"^\s*\.endc\b", re.IGNORECASE)


class ProfileError(Exception):
    pass


@dataclass
class Analysis:
    wall: float  # s, from the end of the previous analysis (or of loading) to the end of this one
    before: float  # s, of that wall time spent before this analysis started (reset, parsing, measures)
    accepted: int
    rejected: int
    analysis: float  # s, ngspice's transient analysis time
    intervals: dict = field(default_factory=dict)  # accepted points per interval


@dataclass
class Run:
    name: str
    load: float  # s, from start to the first analysis
    analyses: list
    tail: float  # s, after the last analysis
    wall: float  # s, the whole ngspice process

    @property
    def accepted(self) -> int:
        return sum(analysis.accepted for analysis in self.analyses)

    def points(self, interval: str) -> int:
        return sum(analysis.intervals.get(interval, 0) for analysis in self.analyses)


# DECK

def instrument(deck: str) -> tuple[str, int]:
    """Statistics before and after every transient, and its time and TRIG vectors to a file."""
    lines = deck.splitlines()
    out = []
    count = 0
    control = False
    for line in lines:
        stripped = line.strip().lower()
        if stripped == ".control":
            control = True
        elif END.match(line):
            if not control:
                raise ProfileError("deck has .endc without .control")
            out += [f"echo {MARK} end", "rusage all"]
            control = False
        elif control and TRAN.match(line):
            count += 1
            out += [f"echo {MARK} before {count}", "rusage all", line, f"echo {MARK} after {count}", "rusage all",
                    f"wrdata profile_{count}.txt v(trig)"]
            continue
        out.append(line)
    if count == 0:
        raise ProfileError("deck has no transient in its .control block")
    return "\n".join(out) + "\n", count


# LOG

def blocks(log: str) -> list[tuple[str, dict]]:
    """The statistics printed after each mark, in order."""
    parts = re.split(rf"^{MARK} (.*)$", log, flags=re.MULTILINE)
    found = []
    for label, text in zip(parts[1::2], parts[2::2]):
        values = {}
        for key, pattern in STATISTICS.items():
            match = re.search(pattern, text)
            if match:
                try:
                    values[key] = float(match.group(1))
                except ValueError:
                    raise ProfileError(f"unreadable {key} '{match.group(1)}' after mark '{label}'") from None
        if "elapsed" not in values:
            raise ProfileError(f"no elapsed time after mark '{label}'")
        found.append((label.strip(), values))
    return found


def photons(time: np.ndarray, trig: np.ndarray) -> np.ndarray:
    """Rising crossings of TRIG through its half level."""
    above = trig >= TRIG_LEVEL
    rising = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return time[rising]


def classify(time: np.ndarray, edges: np.ndarray) -> dict:
    """Accepted points before the first photon, on an edge, in a hold window, and in quiet time after."""
    counts = dict.fromkeys(INTERVALS, 0)
    if len(edges) == 0:
        counts["settle"] = len(time)
        return counts
    first = edges[0] + EDGE_NS[0] * 1e-9
    edge = np.zeros(len(time), dtype=bool)
    hold = np.zeros(len(time), dtype=bool)
    for at in edges:
        offset = np.round((time - at) * 1e9, 6)  # ns, to 1 fs
        edge |= (offset >= EDGE_NS[0]) & (offset < EDGE_NS[1])
        hold |= (offset >= EDGE_NS[1]) & (offset < HOLD_NS)
    hold &= ~edge
    settle = (time < first) & ~edge
    counts["edge"] = int(edge.sum())
    counts["hold"] = int(hold.sum())
    counts["settle"] = int(settle.sum())
    counts["quiet"] = len(time) - counts["edge"] - counts["hold"] - counts["settle"]
    return counts


def read_vectors(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise ProfileError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ProfileError(f"{path.name}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise ProfileError(f"{path.name} holds no time and TRIG columns")
    return data[:, 0], data[:, 1]


def counter(now: dict, before: dict, key: str) -> float:
    """Statistics add up over analyses until a reset clears them, so each is taken against its value just before."""
    if key not in now or key not in before:
        raise ProfileError(f"no {key} in ngspice's statistics")
    if now[key] < before[key]:
        raise ProfileError(f"{key} falls during an analysis")
    return now[key] - before[key]


def parse(name: str, log: str, folder: Path, count: int, wall: float) -> Run:
    found = blocks(log)
    expected = [f"{kind} {index}" for index in range(1, count + 1) for kind in ("before", "after")] + ["end"]
    labels = [label for label, _ in found]
    # A transient inside a branch that was not taken leaves no marks.
    done = [label for label in expected if label in labels]
    if labels != done or "end" not in labels:
        raise ProfileError(f"marks out of order or missing: {' '.join(labels) or 'none'}")
    values = dict(found)
    analyses = []
    load = None
    last = None  # s, total elapsed time at the end of the previous analysis
    for index in range(1, count + 1):
        if f"after {index}" not in values:
            continue
        start, end = values[f"before {index}"], values[f"after {index}"]
        if load is None:
            load = last = start["elapsed"]
        if not last <= start["elapsed"] <= end["elapsed"]:
            raise ProfileError(f"elapsed times run backwards at analysis {index}")
        time_vector, trig = read_vectors(folder / f"profile_{index}.txt")
        accepted = int(counter(end, start, "accepted"))
        if accepted != len(time_vector):
            raise ProfileError(f"analysis {index}: {accepted} accepted points, but {len(time_vector)} rows written")
        analyses.append(Analysis(
            wall=end["elapsed"] - last,
            before=start["elapsed"] - last,
            accepted=accepted,
            rejected=int(counter(end, start, "rejected")),
            analysis=counter(end, start, "analysis"),
            intervals=classify(time_vector, photons(time_vector, trig)),
        ))
        last = end["elapsed"]
    if not analyses:
        raise ProfileError("no transient ran")
    if values["end"]["elapsed"] < last:
        raise ProfileError("elapsed time runs backwards at the end")
    return Run(name=name, load=load, analyses=analyses, tail=values["end"]["elapsed"] - last, wall=wall)


# RUNS

def init_folder(folder: Path) -> Path | None:
    """The .spiceinit that signoff runs a deck with, in NAME/spice beside NAME/spec/BENCH/POINT."""
    candidate = folder.resolve().parents[2] / "spice" if len(folder.resolve().parents) > 2 else None
    return candidate if candidate and (candidate / ".spiceinit").is_file() else None


def profile(folder: Path, work: Path, init: Path | None = None, timeout: float = 3600) -> Run:
    """Copies a signoff run folder, runs its deck with statistics, and reads them back."""
    deck_path = folder / DECK
    if not deck_path.is_file():
        raise ProfileError(f"{folder}: no {DECK}")
    init = init or init_folder(folder)
    if init is None or not (init / ".spiceinit").is_file():
        raise ProfileError(f"{folder}: no .spiceinit of its sign-off run found")
    if shutil.which("ngspice") is None:
        raise ProfileError("ngspice is not on PATH")
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(folder, work, ignore=shutil.ignore_patterns("*.log", "profile_*.txt"))
    deck, count = instrument(deck_path.read_text())
    (work / DECK).write_text(deck)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=work, capture_output=True, text=True, timeout=timeout,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(init.resolve())})
    except subprocess.TimeoutExpired:
        raise ProfileError(f"{folder}: ngspice ran past {timeout:g} s") from None
    wall = time.monotonic() - start
    (work / "profile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ProfileError(f"{folder}: ngspice exit {result.returncode}")
    return parse(folder.name, result.stdout, work, count, wall)


def table(bench: str, runs: list[Run]) -> str:
    rows = ["| Run | Wall s | Load s | Between analyses s | Analysis s | Analyses | Accepted | Rejected | "
            + " | ".join(f"{interval.capitalize()} points" for interval in INTERVALS) + " |",
            "|---" * (8 + len(INTERVALS)) + "|"]
    for run in runs:
        between = sum(analysis.before for analysis in run.analyses) + run.tail
        analysis = sum(item.analysis for item in run.analyses)
        rejected = sum(item.rejected for item in run.analyses)
        rows.append(f"| {bench} {run.name} | {run.wall:.1f} | {run.load:.2f} | {between:.2f} | {analysis:.2f} | "
                    f"{len(run.analyses)} | {run.accepted} | {rejected} | "
                    + " | ".join(str(run.points(interval)) for interval in INTERVALS) + " |")
    return "\n".join(rows)


def summary(run: Run) -> dict:
    return {"name": run.name, "wall": run.wall, "load": run.load, "tail": run.tail,
            "analyses": [analysis.__dict__ for analysis in run.analyses]}


# RUN TIMES OF A SIGN-OFF

def run_times(spec: Path) -> dict:
    """Seconds per run folder of each bench, from its deck's and its log's file times."""
    if not spec.is_dir():
        raise ProfileError(f"{spec}: no such folder")
    times = {}
    for deck in sorted(spec.glob(f"*/*/{DECK}")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise ProfileError(f"{deck.parent}: no run.log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise ProfileError(f"{deck.parent}: run.log is older than its deck")
        times.setdefault(deck.parent.parent.name, []).append(seconds)
    if not times:
        raise ProfileError(f"{spec}: no run folders")
    return times


# FIGURES AGAINST AN EARLIER RUN

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
PICOSECOND = {"ns": 1e-3, "ps": 1.0, "us": 1e-6}  # 1 ps in the row's unit
RELATIVE = 1e-3
LOWEST = set()


def rows(config: Path) -> dict:
    """Figure 'bench.name' of every row of a signoff configuration and the files it includes, with its unit."""
    import tomllib
    figures = {}
    lowest = set()  # figures that rows hold from below, so their worst is the least
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ProfileError(f"{path}: {error}") from None
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(Path(name) if Path(name).is_absolute() else config.parent.parent / name)
        for row in table.get("spec", []):
            if "." in row.get("figure", "") and not row["figure"].startswith("$"):
                figures[row["figure"]] = row.get("unit", "")
                if "max" not in row and "min" in row:
                    lowest.add(row["figure"])
    if not figures:
        raise ProfileError(f"{config}: no rows")
    LOWEST.update(lowest)
    return figures


def printed(folder: Path, names: set) -> dict:
    """Every value printed under a row's name in a run's log and its post script's log, in order."""
    log = folder / "run.log"
    if not log.is_file():
        raise ProfileError(f"{folder}: no run.log")
    values = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                try:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    raise ProfileError(f"{path}: unreadable value in '{line}'") from None
    return values


def tolerance(unit: str, before: float) -> float:
    """1 ps in the row's unit, or 0.1 % of the earlier value, with a margin for the decimal print."""
    return max(PICOSECOND.get(unit, 0.0), RELATIVE * abs(before)) * (1 + 1e-9)


def compare(before: Path, after: Path, figures: dict) -> list[dict]:
    """Each row's figure in every run folder of the earlier sign-off against the later one."""
    found = []
    for folder in sorted(before.glob(f"*/*/{DECK}")):
        folder = folder.parent
        bench, point = folder.parent.name, folder.name
        names = {figure.split(".", 1)[1]: unit for figure, unit in figures.items() if figure.split(".")[0] == bench}
        if not names:
            continue
        other = after / bench / point
        if not other.is_dir():
            raise ProfileError(f"{bench} {point}: no run in {after}")
        old, new = printed(folder, set(names)), printed(other, set(names))
        for name, unit in names.items():
            first, second = old.get(name, []), new.get(name, [])
            if len(first) != len(second):
                found.append({"figure": f"{bench}.{name}", "point": point, "before": first, "after": second,
                              "difference": math.inf, "within": False})
                continue
            for index, (a, b) in enumerate(zip(first, second)):
                found.append({"figure": f"{bench}.{name}", "point": point, "index": index, "before": a, "after": b,
                              "difference": b - a, "within": abs(b - a) <= tolerance(unit, a)})
    if not found:
        raise ProfileError(f"{before}: no figure of a row found")
    return found


def worst(found: list) -> dict:
    """{figure: ((value, point) before, (value, point) after)}, the worst over every run and value of each side."""
    table = {}
    for item in found:
        if item["difference"] == math.inf:
            continue
        pick = min if item["figure"] in LOWEST else max
        now = table.get(item["figure"])
        before, after = (item["before"], item["point"]), (item["after"], item["point"])
        table[item["figure"]] = (before, after) if now is None else (
            pick(now[0], before, key=lambda pair: pair[0]), pick(now[1], after, key=lambda pair: pair[0]))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("runs", help="profile signoff run folders of one bench")
    runs.add_argument("--bench", required=True)
    runs.add_argument("--work", required=True, help="scratch folder, emptied first")
    runs.add_argument("--json", help="file for the figures")
    runs.add_argument("--init", help="folder of the .spiceinit, if not NAME/spice of the sign-off run")
    runs.add_argument("folders", nargs="+")
    times = commands.add_parser("times", help="sum of run times per bench of a signoff spec folder")
    times.add_argument("spec", nargs="+")
    against = commands.add_parser("compare", help="row figures of two signoff spec folders, run by run")
    against.add_argument("--config", required=True, help="signoff/NAME.toml, for the rows and their units")
    against.add_argument("before")
    against.add_argument("after")
    args = parser.parse_args(argv)
    try:
        if args.command == "runs":
            init = Path(args.init) if args.init else None
            results = [profile(Path(folder), Path(args.work) / Path(folder).name, init) for folder in args.folders]
            print(table(args.bench, results))
            if args.json:
                Path(args.json).write_text(json.dumps([summary(run) for run in results], indent=1))
        elif args.command == "compare":
            found = compare(Path(args.before), Path(args.after), rows(Path(args.config)))
            worst = {}
            for item in found:
                key = item["figure"]
                if key not in worst or abs(item["difference"]) > abs(worst[key]["difference"]):
                    worst[key] = item
            for key, (before, after) in sorted(globals()["worst"](found).items()):
                print(f"{key}: worst {before[0]:.6g} at {before[1]} before, {after[0]:.6g} at {after[1]} after")
            for key, item in sorted(worst.items()):
                outside = sum(1 for other in found if other["figure"] == key and not other["within"])
                print(f"{key}: largest change {item['difference']:+.6g} at {item['point']} "
                      f"({item['before']} to {item['after']}), {outside} of "
                      f"{sum(1 for other in found if other['figure'] == key)} values outside 1 ps or 0.1 %")
        else:
            for spec in args.spec:
                for bench, seconds in run_times(Path(spec)).items():
                    print(f"{spec} {bench}: {sum(seconds):.0f} s in {len(seconds)} runs "
                          f"({sum(seconds) / len(seconds):.1f} s each)")
    except ProfileError as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
