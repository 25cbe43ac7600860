"""Pictures of the built layout."""

import subprocess
import sys

from benchrun import ROOT

SCRIPT = ROOT / "layout" / "sky130" / "picture.py"
LAYOUT = ROOT / "build" / "sky130" / "ldo.gds"


def draw(gds, folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(folder)], capture_output=True, text=True,
                          timeout=300)


def test_pictures_of_the_built_layout(tmp_path):
    print(f"drawing {LAYOUT}")
    done = draw(LAYOUT, tmp_path)
    assert done.returncode == 0, done.stderr
    for name in ("layout.png", "layout_amplifier.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_layout_draws_nothing(tmp_path):
    done = draw(tmp_path / "absent.gds", tmp_path / "out")
    assert done.returncode == 1 and "absent.gds" in done.stderr
    assert not (tmp_path / "out").exists()


def test_truncated_layout_draws_nothing(tmp_path):
    gds = tmp_path / "ldo.gds"
    gds.write_bytes(LAYOUT.read_bytes()[:1000])
    done = draw(gds, tmp_path / "out")
    assert done.returncode == 1, done.stderr
    assert not (tmp_path / "out").exists()
