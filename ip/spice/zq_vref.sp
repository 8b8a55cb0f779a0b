* zq_vref: VDDQ/2 for the ZQ comparators, from a ratioed divider on vddq (sits beside zq_replica and
* feeds inn of both zq_comparator instances).
*
* Topology:
*   vddq --[ 2 kohm ]-- vref --[ 2 kohm ]-- vss,  vddq --[ 5 pF ]-- vref --[ 5 pF ]-- vss
*   Both resistors carry the same {rspread}, so vref = VDDQ / 2 at every corner: the spread cancels in
*   the ratio. The capacitors (10 pF to AC ground in all) hold vref against the comparators'
*   kickback; split equally between vddq and vss they also divide VDDQ by two, so vref follows
*   VDDQ/2 through a step or a ramp of VDDQ at once instead of charging through the divider's
*   1 kohm (10 ns) after it: at power-up the reference stands at VDDQ/2 as the supply comes up, as
*   the Vref DAC's split decoupling rides the ramp.
*
* Ports:
*   vref   out  vddq domain, DC   VDDQ/2 into the comparators' gates only (no DC load)
*   vddq   supply
*   vss    supply
*
* Operating point: 175 uA from vddq at 0.7 V (tt), while calibration runs (beside the replicas'
* 2.9 mA); source resistance 1 kohm, time constant 10 ns.
* vref minus VDDQ/2 at the first clock edge of the comparator deck of the zq bench (schematic, two
* comparators on it): -0.004 uV (tt), -0.009 uV (ss), -0.003 uV (ff) (zq bench at commit
* f9b2a10); the trip points of the comparator's
* header are taken against the ideal VDDQ/2, so they hold this error too.
* Why this impedance: the two comparators' kickback takes charge from vref at each reset edge (the
* input pair's gates couple to its drains as they are pulled to vss), and vref gets it back only
* through its own source. With 20 kohm / 20 kohm and 1 pF (10 kohm, the same 10 ns) vref sat 1.29 mV
* (tt), 0.91 mV (ss), 1.89 mV (ff) below VDDQ/2 at the sampling edges while the ZQ node, behind
* 120 ohm, recovered within the reset phase: the comparator read an offset of -0.76, -0.27 and
* -1.63 mV, up to 0.23 of a code's step (ff), enough to move the pull-down pass's flip off the
* nearest code at ff. A tenth of the source resistance with ten times the capacitance keeps the time
* constant and cuts the dip by ten: -0.06 mV at tt and -0.23 mV at ff in a trial deck of the zq bench's
* comparator deck (schematic, the same ramp); the zq bench's figures are in zq_comparator's header.
*
* Sizing:
*   device | value        | role          | why this size
*   R1, R2 | 2 kohm each  | divider       | 175 uA at tt: 6 % of the replicas' 2.9 mA; equal, so their
*          |              |               | spread cancels; 1 kohm of source resistance (see above)
*   C1, C2 | 5 pF each    | decoupling    | 10 pF to AC ground: takes the two comparators' kickback with a
*          |              |               | tenth of the dip of 1 pF; split between vss (C1) and vddq (C2) so
*          |              |               | that a VDDQ ramp moves vref by half of it (capacitors to be drawn
*          |              |               | as MOS or metal capacitors: pre-layout they are ideal, with equal
*          |              |               | {cspread})
*
* Wire load: C... net 0 {cwire} on vref. R1, R2 carry {rspread}; C1, C2 carry {cspread}.
* Until the ZQ block joined dq_slice, C1 was one 10 pF to vss: in the lane transient, which starts
* powered down, vref then charged through 1 kohm over the run's first tens of ns, and the idle
* block's vddq drew that charge besides the divider's 175 uA (the lane's energy per bit at tt 0.48752
* pJ for 0.46836 without the block: 0.0153 of it the divider's current, the rest that charge;
* `signoff sim signoff/dataslice.toml lane --corner tt -j 2` at commit 8886f24).
* Known limits: ideal resistors (equal by construction; the kit has no resistor mismatch model), so the
* ratio error of a drawn divider is not in any figure.
* Bench: bench/zq.py (meas/zq_char.py: the comparator's trip point is taken against this vref).

.subckt zq_vref vref vddq vss
R1 vddq vref {2k*rspread}
R2 vref vss {2k*rspread}
C1 vref vss {5p*cspread}
C2 vddq vref {5p*cspread}
Cw_vref vref 0 {cwire}
.ends zq_vref
