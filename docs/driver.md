# tx_driver: edges, lock and slew code

The driver (ip/spice/tx_driver.sp, its legs ip/spice/tx_leg_pu.sp and tx_leg_pd.sp) on the driver
edges bench (bench/driver_edges.py: tx_mux4 into tx_driver, the pad into 40 ohm to VDDQ plus 200 fF,
codes 33 / 33, the 28-bit stream of the bench, nominal devices). These figures characterise the block
and bind no row: the slew bench judges the slew code's rows through the channel (docs/slew.md), the
term bench the crowbar over termination codes, the lane bench the lane (the lane runs at slew code 3).

What each column is (bench/driver_edges.py's docstring has the measures): rise and fall delay, the
bit's window opening to the pad's middle; pad skew, their difference; 20-80 %, the pad's transition
times on the edges between two runs of at least two equal bits; dead time, the least time over the
edges that neither block's strongest enabled switch is above its threshold within the edge's window
(0 where a slow release leaves no time before the next edge's window, which is not an overlap);
overlap, the longest time both are; crowbar, the peak of min(I_pu, I_pd) at the switches' rail
terminals; shortest on-times, of each block in an isolated bit.

<!-- driver-edges:begin -->
<!-- driver-edges:end -->

Reading the table: at code 3 the pad's rise and fall delays differ by under 3 ps at each corner
(din_d built from the lock's gate types); at the slow codes the rise, which the far end's
termination sets against the pad's load once the pull-downs release, grows less than the fall, the
pull-downs' turn-on; at code 0 the pull-up legs barely turn on in an isolated 1 (its shortest
on-time), and the pad reaches VDDQ through the far end's termination. The attempts that led here are
in docs/failures.md (tx_driver's slew code and its lock on dummies).
