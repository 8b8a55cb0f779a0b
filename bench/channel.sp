channel: insertion loss and crosstalk of the bench's channel model at 4 GHz, 40 ohm reference
* The bench's own model (bench/models/channel.sp, written by bench/models/channel.py), not IP: no cells.
* Reference: a 40 ohm source on the victim dq at the controller-side pad, 40 ohm to ground at the
* DRAM-side pad; both neighbours terminated in 40 ohm at both ends. Pad to pad, the 200 fF of pad and
* ESD at each end are inside the subcircuit.
* Figures at 4 GHz, in dB:
*   loss_db = -20 log10 |S21|, S21 = 2 V(d_dq) / V(src)            (row channel_loss: 5 to 6 dB)
*   next_db = 20 log10 |2 V(c_a1) / V(src)|, near-end crosstalk into neighbour a1
*   fext_db = 20 log10 |2 V(d_a1) / V(src)|, far-end crosstalk into neighbour a1
* The channel has no process corner; signoff's corner parameters do not enter it.

.include bench/models/channel.sp

Vs src 0 dc 0 ac 1
Rs src c_dq 40
Rca1 c_a1 0 40
Rca2 c_a2 0 40
Rl d_dq 0 40
Rda1 d_a1 0 40
Rda2 d_a2 0 40
Xch c_dq c_a1 c_a2 d_dq d_a1 d_a2 channel

.control
ac lin 400 20e6 8e9
let s21 = 2*mag(v(d_dq))/mag(v(src))
let nxt = 2*mag(v(c_a1))/mag(v(src))
let fxt = 2*mag(v(d_a1))/mag(v(src))
meas ac s21_4g find s21 at=4e9
meas ac next_4g find nxt at=4e9
meas ac fext_4g find fxt at=4e9
let loss_db = -20*log10(s21_4g)
let next_db = 20*log10(next_4g)
let fext_db = 20*log10(fext_4g)
echo "loss_db = $&loss_db"
echo "next_db = $&next_db"
echo "fext_db = $&fext_db"
rusage all
.endc
.end
