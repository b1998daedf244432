import os
import re
import shutil
from pathlib import Path

import pytest

from tauquench import kits
from tauquench.layout import build, placer

CASES = Path(__file__).parent / "cases" / "layout"

pytestmark = pytest.mark.skipif(
    not shutil.which("magic") or not os.environ.get("PDK_ROOT")
    or not (Path(os.environ.get("PDK_ROOT", "")) / "sky130A").is_dir(),
    reason="needs Magic and the sky130A kit under PDK_ROOT")


def test_small_case_builds_clean_in_magic(tmp_path):
    kit = kits.load("sky130")
    result = build.build(kit, CASES / "small.spice", "small", tmp_path, check=True)
    assert result.mag.is_file() and result.gds.stat().st_size > 0
    assert result.drc == 0, result.drc_why
    text = result.mag.read_text()
    ports = re.findall(r"rlabel metal3 .* (\S+)\nport (\d+)", text)
    assert ports == [(name, str(n)) for n, name in enumerate(["IN", "OUT", "HOLD", "VDDH", "VDDL", "VSS"], 1)]
    assert re.search(r"rlabel metal2 .* hold_end\n(?!port)", text)
    generated = [line.split()[1] for line in text.splitlines() if line.startswith("use ")]
    assert len(generated) == 7 and all(name.startswith("sky130_fd_pr__") for name in generated)
    for name in set(generated):
        assert "string gencell" in (tmp_path / f"{name}.mag").read_text()
    assert re.search(r"^transform 1 0 -?\d+ 0 -1 -?\d+$", text, re.M), "no row faces up"


def test_widest_longest_and_ringed_devices_build_clean_in_magic(tmp_path):
    kit = kits.load("sky130")
    result = build.build(kit, CASES / "extremes.spice", "extremes", tmp_path, check=True, steps=200)
    assert result.drc == 0, result.drc_why


def test_core_row_under_the_rings_builds_clean_in_magic(tmp_path):
    kit = kits.load("sky130")
    plan = tmp_path / "floorplan.toml"
    plan.write_text('bottom = ["OUT", "VDDL", "IN"]\ncore = "bottom"\n[weights]\nmid = 4\n')
    result = build.build(kit, CASES / "small.spice", "small", tmp_path, floorplan=placer.read_hint(plan), check=True,
                         steps=300)
    assert result.drc == 0, result.drc_why
