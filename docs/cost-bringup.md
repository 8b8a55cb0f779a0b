# The bring-up's cost: what was tried

Every lane point and every model point of the sign-off run first brings the slice up on the model
(`bench/bringup.py`): the ZQ decks (`meas/zq_char.py`) and the block runs (`meas/characterise.py`).
At tt they cost, in the model bench's run at commit b4a438f (ngspice's own analysis time, CPU s):
ZQ replica 11.6, ZQ comparator 111.8, vref 36.4, preamp 4.7, slicer 18.2, strobe 199.7, write 165.3,
read 215.9: 764 s in all, nine times in a whole run.

Cuts tried on a working branch, each judged against that run at tt, ss and ff (the trained codes,
the model's read and write eyes, the map margins and the ZQ trip point); not merged, since together
they saved under 10 % of the bring-up, and the whole sign-off run that records this tree's figures
was made without them:

| change | saving (CPU s, tt) | effect on the figures |
|---|---|---|
| comparator ramp 1 mV a clock outside -3..+1 mV of the trip, 0.2 mV inside (58 clock cycles, not 86) | about 35 | codes and eyes unchanged; ZQ offset at ss moved 0.10 mV (one 0.2 mV step of the down trip) |
| Vref sweep with `.options noopiter itl2=10` (every code needs gmin stepping) | about 19 | levels within 0.03 uV |
| `save` of the written vectors only in every block run | about 5 % of each transient | outputs bit-identical |
| KLU in the read run | none | dropped |
| 2 ps largest step in the read run | about 50 % | aborted at ff ("timestep too small" at 21.3 ns) |
| 2 ps largest step in the write run | about 50 % | write eye width +0.64 % at ff |
| 4 ps largest step in the comparator run | - | aborted at tt and ff |

The CPU figures of these trials come from runs side by side on a loaded machine (load average about
10 on 8 cores) and from time-point counts; the same deck's CPU moved by up to 15 % with the load. The
strobe, write and read runs are most of the cost and no cut was found that keeps them as accurate at
every corner.
