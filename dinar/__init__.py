"""Readout sizing, drawing and characterisation for Schottky-diode terahertz pixels."""

__version__ = "0.1.0"
