"""Delay, hold-fix and programmable-delay cells for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GRID_NM = 5


class BuildError(Exception):
    """A cell could not be built; the message names the cell and the step."""

    def __init__(self, cell, step, message):
        super().__init__(f"{cell}: {step}: {message}")
        self.cell = cell
        self.step = step
