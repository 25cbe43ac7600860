"""Godwit: sizing and sign-off of micropower regulators."""

import os
from pathlib import Path

# One BLAS thread, because the small solves of the sizing gain nothing from more and the cores run ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

__version__ = "0.0.1"
ROOT = Path(__file__).resolve().parents[1]
