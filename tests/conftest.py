"""Puts the work tree on sys.path, so the tests import layout.* as a package."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
