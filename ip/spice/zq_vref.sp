* zq_vref: VDDQ/2 for the ZQ comparators, from a ratioed divider on vddq (sits beside zq_replica and
* feeds inn of both zq_comparator instances).
*
* Topology:
*   vddq --[ 2 kohm ]-- vref --[ 2 kohm ]-- vss,  vref --[ 10 pF ]-- vss
*   Both resistors carry the same {rspread}, so vref = VDDQ / 2 at every corner: the spread cancels in
*   the ratio. The capacitor holds vref against the comparators' kickback.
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
*   C1     | 10 pF        | decoupling    | takes the two comparators' kickback with a tenth of the dip of
*          |              |               | 1 pF; with 1 kohm settles in about 50 ns (5 time constants), far
*          |              |               | under calibration's start-up (a capacitor to be drawn as a
*          |              |               | MOS or metal capacitor: pre-layout it is ideal)
*
* Wire load: C... net 0 {cwire} on vref. R1, R2 carry {rspread}; C1 carries {cspread}.
* Known limits: ideal resistors (equal by construction; the kit has no resistor mismatch model), so the
* ratio error of a drawn divider is not in any figure.
* Bench: bench/zq.py (meas/zq_char.py: the comparator's trip point is taken against this vref).

.subckt zq_vref vref vddq vss
R1 vddq vref {2k*rspread}
R2 vref vss {2k*rspread}
C1 vref vss {10p*cspread}
Cw_vref vref 0 {cwire}
.ends zq_vref
