"""python -m tauquench.rules.pins --cell NAME A.spice B.spice [C.spice ...]"""

import argparse
import re
import sys
from pathlib import Path

from tauquench.layout import netlist

PIN = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.:/#!<>\[\]]*")
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")


class PinError(Exception):
    pass


# READING

def cards(text):
    """(where, card) with continuations joined and comments dropped, by the layout's reader."""
    try:
        found = netlist.cards(text)
    except netlist.NetlistError as error:
        raise PinError(str(error)) from None
    return [(f"line {first}" if first == last else f"lines {first} to {last}", card) for first, last, card in found]


def subckt_pins(where, words):
    """Pins of one .subckt card, which may end in parameters (w=1 or params: w=1)."""
    pins, parameters = [], False
    for word in words[2:]:
        if word.lower() == "params:":
            parameters = True
        elif "=" in word:
            if not PARAMETER.fullmatch(word):
                raise PinError(f"{where}: cannot read the parameter '{word}'")
            parameters = True
        elif parameters:
            raise PinError(f"{where}: '{word}' follows the parameters")
        elif not PIN.fullmatch(word):
            raise PinError(f"{where}: cannot read the pin '{word}'")
        elif word.lower() in (pin.lower() for pin in pins):
            raise PinError(f"{where}: pin {word} is named twice")
        else:
            pins.append(word)
    return pins


def parse(text, cell):
    """The pins of .subckt CELL in a SPICE netlist, in order. Names keep their case, cells match in any case."""
    found, open_cells = [], []
    for where, card in cards(text):
        words = re.sub(r"\s*=\s*", "=", card).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise PinError(f"{where}: .subckt without a name")
            open_cells.append((where, words[1]))
            if words[1].lower() == cell.lower():
                found.append((where, subckt_pins(where, words)))
        elif keyword == ".ends":
            if not open_cells:
                raise PinError(f"{where}: .ends without .subckt")
            name = open_cells.pop()[1]
            if len(words) > 1 and words[1].lower() != name.lower():
                raise PinError(f"{where}: .ends {words[1]} closes .subckt {name}")
        elif keyword == ".end":
            break

    if open_cells:
        where, name = open_cells[-1]
        raise PinError(f"{where}: .subckt {name} has no .ends")
    if not found:
        raise PinError(f"no .subckt {cell}")
    if len(found) > 1:
        raise PinError(f".subckt {cell} is defined {len(found)} times ({', '.join(where for where, _ in found)})")
    where, pins = found[0]
    if not pins:
        raise PinError(f"{where}: .subckt {cell} has no pins")
    return pins


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise PinError("no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PinError(f"cannot read the file ({error})") from None
    return parse(text, cell)


# COMPARISON

def compare(first, second, names=("first", "second")):
    """The first difference between two pin lists in name or order, or None when they agree."""
    for index in range(max(len(first), len(second))):
        left = first[index] if index < len(first) else None
        right = second[index] if index < len(second) else None
        if left != right:
            break
    else:
        return None

    position = index + 1
    sides = ((left, second, names[1]), (right, first, names[0]))
    missing = [f"{pin} missing on {name}" for pin, other, name in sides if pin and pin not in other]
    if left and right and left in second and right in first and second.index(left) == first.index(right):
        notes = [f"{left} and {right} swapped, positions {position} and {second.index(left) + 1}"]
    elif missing:
        notes = missing
    else:
        notes = [f"{pin} at position {other.index(pin) + 1} on {name}" for pin, other, name in sides if pin]
    return (f"position {position}: {left or 'no pin'} on {names[0]}, {right or 'no pin'} on {names[1]} "
            f"({', '.join(notes)})")


def labels(paths):
    """Short names for files: the path parts that differ, or the whole paths when that leaves nothing."""
    parts = [Path(path).parts for path in paths]
    start = 0
    while all(len(part) > start + 1 and part[start] == parts[0][start] for part in parts):
        start += 1
    if start == 1 and Path(paths[0]).anchor:
        start = 0  # a root alone is kept, so absolute paths stay absolute
    end = 0
    while all(len(part) > start + end + 1 and part[-1 - end] == parts[0][-1 - end] for part in parts):
        end += 1
    short = [str(Path(*part[start:len(part) - end])) for part in parts]
    return short if len(set(short)) == len(short) else [str(path) for path in paths]


# COMMAND LINE

def check(cell, paths):
    """Whether every file gives .subckt CELL the same pins in the same order, and the lines that say so."""
    lines, failures, reference = [], [], None
    for path, name in zip(paths, labels(paths)):
        try:
            pins = read(path, cell)
        except PinError as error:
            lines.append(f"pins {path}: fail, {error}")
            failures.append(f"{name} could not be read")
            continue
        lines.append(f"pins {path}: {' '.join(pins)}")

        # Every list against the first one read
        if reference is None:
            reference = (name, pins)
        elif found := compare(reference[1], pins, (reference[0], name)):
            failures.append(f"{name} differs from {reference[0]} at {found}")

    if failures:
        lines.append(f"pins {cell}: fail, {failures[0]}")
        lines += [f"  {failure}" for failure in failures[1:]]
    else:
        lines.append(f"pins {cell}: pass, the same {len(reference[1])} pins in the same order in {len(paths)} files")
    return not failures, lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tauquench.rules.pins",
                                     description="Compare the pin lists of one .subckt in several SPICE netlists, "
                                                 "name and order.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("files", nargs="+", metavar="FILE.spice")
    args = parser.parse_args(argv)
    if len(args.files) < 2:
        parser.error("give at least two netlists to compare")

    passed, lines = check(args.cell, args.files)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
