"""Simulation: the ngspice runner and parallel corner sweeps."""
