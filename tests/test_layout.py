"""The layout scripts' shared primitives."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOAD = ("import sys; sys.path.insert(0, 'layout'); import primitives; "
        "layout = primitives.new_layout(); "
        "print(layout.library().name() if layout.library() else 'loaded')")


def test_the_kit_library_loads_beside_a_blocked_temporary_name(tmp_path):
    print("the kit's PCell library loaded while the name that it writes in "
          "the temporary folder is taken by a folder")
    # The kit's library writes bondpad_code_pre.py to the temporary folder
    # and deletes it; a second drawing started at the same time deletes the
    # first one's file. A folder of that name makes the clash certain.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, "-c", LOAD], cwd=ROOT, text=True,
                            capture_output=True, timeout=300,
                            env={**os.environ, "TMPDIR": str(tmp_path)})
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "bondpad_code_pre.py").is_dir()
    assert not [path for path in tmp_path.iterdir()
                if path.name.startswith("zamterm-pycell-")]
