import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def logical_lines(text):
    """Deck lines with their continuation lines joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def synthetic_deck(bench, dut, parameters, replace=None, dut_replace=None):
    """The bench's deck with its analog blocks swapped for a behavioural stand-in.

    replace and dut_replace map a pattern, which must match exactly one line, to its new
    text, in the bench and in the stand-in.
    """
    kept = []
    blocks = 0
    for line in logical_lines((ROOT / "benches" / bench).read_text()):
        # nodesets name the inner nets of the blocks that the stand-in replaces
        if line.startswith((".include", ".nodeset")):
            continue
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("roltrim_"):
            blocks += 1
            continue
        kept.append(line)
    assert blocks, f"{bench} instantiates no roltrim block"
    text = "\n".join(kept) + "\n"
    for pattern, new in (replace or {}).items():
        text, count = re.subn(pattern, new, text, flags=re.M)
        assert count == 1, f"{pattern} matched {count} lines"
    stand_in = (CASES / dut).read_text()
    for pattern, new in (dut_replace or {}).items():
        stand_in, count = re.subn(pattern, new, stand_in, flags=re.M)
        assert count == 1, f"{pattern} matched {count} lines of {dut}"
    params = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return text.replace(".control", params + stand_in + ".control", 1)


def figures(output):
    return {
        match.group(1): float(match.group(2))
        for match in re.finditer(r"^(\w+)\s*=\s*(\S+)$", output, re.M)
    }


def ngspice_errors(log):
    """ngspice's own error lines, any of which voids a sign-off run."""
    return [line for line in log.splitlines() if line.startswith("Error")]


@pytest.fixture
def ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")

    def run(deck):
        path = tmp_path / "run.sp"
        path.write_text(deck)
        result = subprocess.run(
            ["ngspice", "-b", str(path)],
            cwd=tmp_path, capture_output=True, text=True, timeout=120,
        )
        return result.returncode, figures(result.stdout), result.stdout + "\n" + result.stderr

    return run
