"""Shared test setup"""
import sys
from pathlib import Path

# the tests import layout.* as a package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import subprocess  # noqa: E402


def run_layout_script(name, *args):
    """Run layout/NAME.py under this Python, echoing its output."""
    result = subprocess.run([sys.executable, str(Path(__file__).resolve().parent.parent / "layout" / name), *args],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result
