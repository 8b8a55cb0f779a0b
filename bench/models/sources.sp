* Bench sources: clocks and static levels through a real source impedance with real edges.
* The bench's own models, not IP. Each source is a voltage step generator behind a series resistance,
* standing for the output of the buffer that would drive the slice's pin.
*
* bench_clk   out vss : a clock of period per, 50 % duty, first rising edge at td, linear edges of tr
*                       (0 to 100 %), behind rs. Default: 2 GHz, 20 ps edges, 100 ohm.
* bench_level out vss : a static level (a code bit, an enable) behind rs (default 1 kohm).

.subckt bench_clk out vss params: per=500p td=0 tr=20p rs=100
V1 n vss pulse(0 {vdd} {td} {tr} {tr} {per/2-tr} {per})
R1 n out {rs}
.ends bench_clk

.subckt bench_level out vss params: level=0 rs=1k
V1 n vss {level}
R1 n out {rs}
.ends bench_level
