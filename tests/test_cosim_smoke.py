import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_cosim_smoke(tmp_path):
    library = ROOT / "build" / "dwa_cosim.so"
    assert library.is_file(), f"{library} is missing, run make first"

    # the deck names the library as $ROOT/build/..., as the sign-off tool expects
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "cosim_smoke.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Cannot open" not in log, log

    errors = re.search(r"^smoke_errors = (\S+)", result.stdout, re.MULTILINE)
    assert errors, log
    assert float(errors.group(1)) == 0, log
