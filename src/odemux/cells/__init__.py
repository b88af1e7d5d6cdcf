"""Cells: one sub-package per cell, each with its dataclass, sizing, netlists and layout."""
