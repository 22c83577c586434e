"""Shared fixtures for the bellow tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bellow import tech, testcells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
# Checked by the kit fixture before any test runs
KIT = Path(os.environ.get("PDK_ROOT", "")) / tech.KIT


def pytest_sessionstart(session):
    """Without the kit the session stops before collection, with one line."""
    try:
        tech.kit_root()
    except tech.TechError as error:
        # pytest.exit would frame the line in a header and a summary
        print(f"the tests need the kit: {error}", file=sys.stderr, flush=True)
        os._exit(2)


@pytest.fixture(scope="session", autouse=True)
def kit():
    return tech.kit_root()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for name in testcells.CELLS:
        testcells.build(name, folder)
    return folder


def run_bench(bench, library, section, dut, folder):
    """A bench deck at tt on a netlist of ours in place of the extracted one: (exit code, stdout)."""
    # The deck's own title line must stay first, because ngspice skips the first line.
    title, body = (ROOT / "bench" / f"{bench}.sp").read_text().split("\n", 1)
    assert "set num_threads=1" in body
    models = KIT / "libs.tech/ngspice/models" / library
    prefix = f".lib {models} {section}\n.param vdd=1.2\n.temp 27\n.include {dut}\n"
    (folder / "deck.sp").write_text(f"{title}\n{prefix}{body}")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=30,
                            env={**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(KIT.parent)})
    return result.returncode, result.stdout


def polyres_misses(poly, salblock, markers, count):
    """How PolyRes differs from the rppd bodies (GatPoly under SalBlock), which it must cover one box each.

    Each layer is a Region or a list of boxes.
    """
    poly, salblock, markers = (shapes if isinstance(shapes, db.Region) else db.Region(shapes)
                               for shapes in (poly, salblock, markers))
    bodies = (poly & salblock).merged()
    misses = []
    if markers.count() != count:
        misses.append(f"{markers.count()} PolyRes shapes for {count} bodies")
    if bodies.count() != count:
        misses.append(f"{bodies.count()} bodies for {count}")
    uncovered = bodies - markers
    if not uncovered.is_empty():
        misses.append(f"body outside PolyRes in {uncovered.bbox()}")
    beyond = markers - bodies
    if not beyond.is_empty():
        misses.append(f"PolyRes past the bodies in {beyond.bbox()}")
    return misses


@pytest.fixture
def caps_changed(tmp_path):
    """A copy of a sizing file with some caps replaced, or dropped where the change is None."""
    import json

    def write(source, changes):
        chain = json.loads(Path(source).read_text())
        for name, part in changes.items():
            if part is None:
                del chain["caps"][name]
            else:
                chain["caps"][name] = part
        path = tmp_path / "chain.json"
        path.write_text(json.dumps(chain))
        return path

    return write
