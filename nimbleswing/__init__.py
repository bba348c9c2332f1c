"""Reduced-swing bus drivers and receivers for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
