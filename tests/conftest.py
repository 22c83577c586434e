"""Shared fixtures for the bellow tests."""

import os
from pathlib import Path

import pytest

from bellow import testcells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for name in testcells.CELLS:
        testcells.build(name, folder)
    return folder
