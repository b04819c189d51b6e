import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "rc_raw.cir"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Folder holding rc_binary.raw and rc_ascii.raw, made by ngspice from the RC deck for this run."""
    folder = tmp_path_factory.mktemp("rc_raw")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    made = [folder / "rc_binary.raw", folder / "rc_ascii.raw"]
    if result.returncode != 0 or not all(path.exists() for path in made):
        pytest.fail(f"ngspice could not make the RC raw files:\n{result.stdout}\n{result.stderr}")
    return folder
