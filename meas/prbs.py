"""PRBS7 under its former name: the generator and checker are model/prbs.py, the lowest layer that
every layer imports downward. This module only hands on its names, for the logic's benches
(bench/logic/refcheck.py, tb_blocks.py, tb_top.py), which import prbs7 from here; every other module
imports model.prbs. It imports nothing else of the project."""
from model.prbs import PERIOD, Alignment, align, count_errors, prbs7  # noqa: F401
