* zq_vref: VDDQ/2 for the ZQ comparators, from a ratioed divider on vddq (sits beside zq_replica and
* feeds inn of both zq_comparator instances).
*
* Topology:
*   vddq --[ 20 kohm ]-- vref --[ 20 kohm ]-- vss,  vref --[ 1 pF ]-- vss
*   Both resistors carry the same {rspread}, so vref = VDDQ / 2 at every corner: the spread cancels in
*   the ratio. The capacitor holds vref against the comparators' kickback.
*
* Ports:
*   vref   out  vddq domain, DC   VDDQ/2 into the comparators' gates only (no DC load)
*   vddq   supply
*   vss    supply
*
* Operating point: 17.5 uA from vddq at 0.7 V (tt); source resistance 10 kohm, time constant 10 ns.
* vref minus VDDQ/2 at the first clock edge of the comparator deck of the zq bench (schematic, two
* comparators on it): -0.04 uV (tt), -0.09 uV (ss), -0.03 uV (ff); the trip points of the comparator's
* header are taken against the ideal VDDQ/2, so they hold this error too.
*
* Sizing:
*   device | value        | role          | why this size
*   R1, R2 | 20 kohm each | divider       | 17.5 uA at tt: small against the replicas' 2.9 mA; equal, so their
*          |              |               | spread cancels
*   C1     | 1 pF         | decoupling    | holds vref against the two comparators' kickback; settles in
*          |              |               | about 50 ns (5 time constants), far under calibration's start-up
*
* Wire load: C... net 0 {cwire} on vref. R1, R2 carry {rspread}; C1 carries {cspread}.
* Known limits: ideal resistors (equal by construction; the kit has no resistor mismatch model), so the
* ratio error of a drawn divider is not in any figure.
* Bench: bench/zq.py (meas/zq_char.py: the comparator's trip point is taken against this vref).

.subckt zq_vref vref vddq vss
R1 vddq vref {20k*rspread}
R2 vref vss {20k*rspread}
C1 vref vss {1p*cspread}
Cw_vref vref 0 {cwire}
.ends zq_vref
