import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def project_copy(tmp_path, files, stand_in, prefix, settings, patch=None):
    """A copy of the files in tmp_path/project, with the stand-in's PREFIX_NAME=VALUE settings
    and a patch of tests/cases applied if given."""
    folder = tmp_path / "project"
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    copy = folder / stand_in
    text = copy.read_text()
    for name, value in settings.items():
        setting = re.compile(rf"(?<= ){prefix}_{name}=\S+")
        assert len(setting.findall(text)) == 1, name
        text = setting.sub(f"{prefix}_{name}={value!r}", text)
    copy.write_text(text)
    if patch:
        subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(CASES / patch)],
                       cwd=folder, check=True, capture_output=True)
    return folder
