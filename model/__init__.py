"""The data slice's Python side: bench commands, measurements and the lane's model.

Modules are named after what they compute; SI units throughout (seconds, volts, ohms, joules).
"""
