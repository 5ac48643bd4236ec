import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def patched_schematic():
    """A function that copies the OTA schematic into a folder, applies a patch of
    tests/cases to the copy and returns the copy's path."""
    def patched(folder, patch):
        copy = Path(folder) / "blocks" / "ota" / "ota.sch"
        copy.parent.mkdir(parents=True)
        shutil.copy(ROOT / "blocks" / "ota" / "ota.sch", copy)
        subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(ROOT / "tests" / "cases" / patch)],
                       cwd=folder, check=True, capture_output=True)
        return copy
    return patched
