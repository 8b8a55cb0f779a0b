"""The lane model alone: equations over block responses (no ngspice inside).

SI units throughout (seconds, volts, ohms).
"""
