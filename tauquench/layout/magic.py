"""Magic back end: Tcl scripts, batch runs and .mag files."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .shapes import Rect

SKIPPED = {"checkpaint", "properties", "labels", "end"}


class MagicError(Exception):
    pass


def command(kit):
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(kit.path(kit.table["drc"]["magicrc"]))]


def version():
    magic = shutil.which("magic")
    if magic is None:
        return "not found"
    done = subprocess.run([magic, "--version"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def run(kit, script, folder, log_name, timeout=600):
    """Run a Tcl script in batch Magic inside folder; returns its printed output."""
    folder = Path(folder)
    path = folder / (log_name + ".tcl")
    path.write_text(script)
    env = {**os.environ, **kit.env()}
    try:
        done = subprocess.run(command(kit) + [path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=env, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic ran past {timeout} s on {path}") from None
    output = done.stdout + done.stderr
    (folder / (log_name + ".log")).write_text(output)
    if "TQ_DONE" not in done.stdout:
        tail = "\n".join(output.splitlines()[-15:])
        raise MagicError(f"magic did not finish {path.name} (see {folder / (log_name + '.log')}):\n{tail}")
    return done.stdout


def read_mag(path):
    """Paint rectangles and string properties of one .mag file, in internal units (half a lambda). Magic leaves
    out the magscale line when every coordinate falls on the lambda grid."""
    rects, properties, layer = [], {}, None
    scale = None
    lines = Path(path).read_text().splitlines()
    for line in lines:
        words = line.split()
        if words and words[0] == "magscale":
            scale = (int(words[1]), int(words[2]))
    if scale not in (None, (1, 2)):
        raise MagicError(f"{path}: expected magscale 1 2 or none, found {scale}")
    factor = 2 if scale is None else 1
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in SKIPPED:
            rects.append(Rect(layer, *(factor * int(word) for word in words[1:5])))
        elif words[0] == "string" and layer == "properties":
            properties[words[1]] = " ".join(words[2:])
    return rects, properties


# SCRIPTS

def header(folder):
    return "\n".join([
        f"cd {{{Path(folder).resolve()}}}",
        "drc off",
        "units internal",
        "snap internal",
        "",
    ])


def quote(value):
    text = format(round(value, 4), ".10g") if isinstance(value, float) else str(value)
    return f"{{{text}}}" if re.search(r"\s", text) else text


def generate_cells(folder, specs, namespace):
    """specs: {key: (generator, parameters)}, drawn by the generators of the kit's Tcl namespace; prints
    'TQ_CELL key name' for each."""
    lines = [header(folder)]
    for key, (generator, parameters) in specs.items():
        words = " ".join(f"{name} {quote(value)}" for name, value in parameters.items())
        lines += [
            f"set name [magic::gencell_makecell {namespace}::{generator} {words}]",
            "load $name",
            "save $name",
            f"puts \"TQ_CELL {key} $name\"",
        ]
    lines += ["puts TQ_DONE", "quit -noprompt", ""]
    return "\n".join(lines)


def box(rect):
    return f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}"


def draw(folder, drawing, gds=True, drc_style=None):
    """Script that builds drawing as a top cell over already saved subcells, saves it and writes GDS."""
    name = drawing.name
    lines = [header(folder), f"load {name} -force", "select top cell", "tech unlock *", ""]
    lines.append("# INSTANCES")
    for instance in drawing.instances:
        orientation = " v" if instance.flip else ""
        lines += [f"getcell {instance.cell} child 0 0 parent {instance.x} {instance.y}{orientation}",
                  f"identify {instance.name}"]
    lines.append("")
    lines.append("# PAINT")
    for layer in dict.fromkeys(rect.layer for rect in drawing.rects):
        for rect in drawing.rects:
            if rect.layer == layer:
                lines += [box(rect), f"paint {layer}"]
    lines.append("")
    lines.append("# LABELS")
    for label in drawing.labels:
        lines += [box(label.rect), f"label {label.text} c {label.rect.layer}"]
        if label.port:
            lines += [f"port make {label.port}", "port use signal", "port class inout"]
    lines += ["", "select top cell", f"save {name}"]
    if drc_style:
        lines += [f"drc style {drc_style}", "drc on", "select top cell", "drc check", "drc catchup",
                  "set count [drc list count total]", "puts \"TQ_DRC $count\"",
                  "set why [drc listall why]",
                  "foreach {text boxes} $why { puts \"TQ_WHY [llength $boxes] $text\" }"]
    if gds:
        # GDS is written from a flattened copy, because Magic derives HVI and the implants cell by cell and the
        # pieces it widens in a ringless device leave notches between neighbours.
        lines += ["", f"flatten {name}_flat", f"load {name}_flat", f"cellname delete {name}",
                  f"cellname rename {name}_flat {name}", "select top cell"]
        for layer, boxes in drawing.hints.items():
            values = " ".join(f"{x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in boxes)
            lines.append(f"property MASKHINTS_{layer} {{{values}}}")
        lines += ["gds compress 0", f"gds write {name}.gds"]
    lines += ["puts TQ_DONE", "quit -noprompt", ""]
    return "\n".join(lines)
