# The comparator's layout build fails when the drawing cannot be made

import os
import shutil
import subprocess

import pytest

from sar10.converter import ROOT


@pytest.fixture(autouse=True)
def klayout():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")


def draw(tmp_path, klayout_path):
    env = {**os.environ, "KLAYOUT_PATH": str(klayout_path), "TMPDIR": str(tmp_path),
           "OUTPUT": str(tmp_path / "gds" / "comparator.gds"), "BLOCKS": "regulator"}
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "comparator.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def test_drawing_without_the_kit_library_fails(tmp_path):
    # Without the kit's PCell library no device can be drawn, and KLayout must end
    # with an error status, not with 0 as it does for sys.exit with a message
    done = draw(tmp_path, tmp_path / "no_library")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "PCell" in done.stdout + done.stderr
    assert not (tmp_path / "gds" / "comparator.gds").exists()


def test_drawing_with_the_kit_library_writes_the_block(tmp_path):
    library = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(library):
        pytest.fail(f"the kit's KLayout folder {library} is missing")
    done = draw(tmp_path, library)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert (tmp_path / "gds" / "comparator.gds").stat().st_size > 0
