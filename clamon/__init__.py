"""CLAMON clock generator benches, measurements and loop model."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
