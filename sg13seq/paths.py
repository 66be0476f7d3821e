"""The checkout's top folder, which every default input and output path starts from, and the cell table."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "sg13seq" / "cells.toml"
