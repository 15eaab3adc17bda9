import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))

import repeat  # noqa: E402


def test_expands_between_markers():
    text = "a\n* repeat 3: xm{i} d g s b nmos\nold line\n* end repeat\nz"
    assert repeat.expand(text) == ("a\n* repeat 3: xm{i} d g s b nmos\nxm1 d g s b nmos\n"
                                   "xm2 d g s b nmos\nxm3 d g s b nmos\n* end repeat\nz")


def test_expansion_is_stable():
    text = "* repeat 2: xc{i} a b cap\n* end repeat"
    once = repeat.expand(text)
    assert repeat.expand(once) == once


def test_missing_end_fails():
    with pytest.raises(SystemExit):
        repeat.expand("* repeat 2: xm{i} d g s b nmos\nxm1 d g s b nmos")


def test_template_without_index_fails():
    with pytest.raises(SystemExit):
        repeat.expand("* repeat 2: xm d g s b nmos\n* end repeat")


def test_committed_netlists_are_expanded():
    files = sorted(str(path) for path in (ROOT / "spice").glob("*.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "spice" / "repeat.py"), "--check", *files])
    assert done.returncode == 0


def test_stale_netlist_is_reported(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("* repeat 2: xm{i} d g s b nmos\nxm1 d g s b nmos\n* end repeat\n")
    done = subprocess.run([sys.executable, str(ROOT / "spice" / "repeat.py"), "--check", str(path)])
    assert done.returncode == 1
    assert path.read_text().count("xm") == 2
