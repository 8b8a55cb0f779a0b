"""Measurements on ngspice output: the runner and reader, PRBS, eyes, energy.

SI units throughout (seconds, volts, ohms, joules).
"""
