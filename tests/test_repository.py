import os
import subprocess

from bellow import tech
from conftest import ROOT


def tracked():
    result = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [name for name in result.stdout.decode().split("\0") if name]
    assert names, "git lists no tracked file"
    return names


def machine_paths():
    """The kit's folder as PDK_ROOT gives it and as it resolves, and PDK_ROOT itself with a slash."""
    kit = tech.kit_root()
    return sorted({str(kit), str(kit.resolve()), os.environ["PDK_ROOT"].rstrip("/") + "/"})


def holding(root, names, needles):
    """'name: needle' for every file under root that holds one of the needles."""
    found = []
    for name in names:
        path = root / name
        if path.is_file():
            data = path.read_bytes()
            found += [f"{name}: {needle}" for needle in needles if needle.encode() in data]
    return found


def test_no_tracked_file_holds_the_kit_path():
    found = holding(ROOT, tracked(), machine_paths())
    assert not found, "\n".join(found[:20])


def test_a_planted_path_is_found(tmp_path):
    kit = machine_paths()[0]
    (tmp_path / "deck.sp").write_text(f"* probe\n.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    (tmp_path / "clean.sp").write_text("* probe\n.lib cornerMOSlv.lib mos_tt\n")
    found = holding(tmp_path, ["deck.sp", "clean.sp", "gone.sp"], machine_paths())
    assert found and all(line.startswith("deck.sp: ") for line in found)
