import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def run_deck(tmp_path_factory):
    """run_deck(name, **params) runs tests/cases/name with its .param values replaced; returns the folder.

    Each distinct run happens once per session. A missing ngspice, a failed run or a raw file the
    deck does not write fails the test.
    """
    done = {}

    def run(name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in done:
            return done[key]
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on the PATH; the decks of tests/cases need it")
        text = (CASES / name).read_text()
        for param, value in params.items():
            text, found = re.subn(rf"^(\.param\b.*\s){param}=\S+", rf"\g<1>{param}={value}", text, flags=re.M)
            if found != 1:
                pytest.fail(f"{name} has no .param {param}")
        folder = tmp_path_factory.mktemp(Path(name).stem)
        (folder / name).write_text(text)
        result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*error", log, flags=re.M | re.I):
            pytest.fail(f"ngspice -b {name} returned {result.returncode} or reported an error:\n{log[-2000:]}")
        for written in re.findall(r"^\s*write\s+(\S+)", text, flags=re.M):
            if not (folder / written).is_file():
                pytest.fail(f"ngspice -b {name} did not write {written}:\n{log[-2000:]}")
        done[key] = folder
        return folder

    return run
