# ----------------------------------------------------------------------------
# __init__.py  ngspice characteriser of logic, tie and flip-flop cells
# ----------------------------------------------------------------------------
"""Delay, transition, energy, capacitance and leakage records of rhbd cells."""

from rhbd.characterise.cells import Cell, characterise, project_cell
from rhbd.characterise.spice import Corner, corners
from rhbd.characterise.tables import INDEX_LOAD_PF, INDEX_TRANSITION_NS, Grid, Settings

__all__ = ["Cell", "Corner", "Grid", "Settings", "INDEX_LOAD_PF", "INDEX_TRANSITION_NS",
           "characterise", "corners", "project_cell"]
