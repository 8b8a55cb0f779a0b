* dram: the bench's own far end, a pseudo-open-drain (POD) DRAM pin: driver and on-die termination.
* Not IP: behavioural conductances (B-sources) with real impedances and finite edges; no spreads,
* no corner (a DRAM's ZQ-calibrated ron and rtt hold over its corners).
*
* pod_end pin data drv vddq vss params: ron=34 rtt=40 tedge=30p
*   pin    inout  vddq    the DRAM's pad (the channel's d_ port; the channel holds the pad's 200 fF)
*   data   in     vdd     0/vdd logic level of the bit to drive (a bench PWL behind a resistor)
*   drv    in     vdd     0/vdd logic level: 1 drives pin from data, 0 turns the driver off and
*                         terminates pin with rtt to vddq
*   vddq   in     supply  the DRAM's driver and termination supply: its own port, so that a bench can
*                         integrate the termination's energy from the source that feeds it
*   vss    in     supply  ground of the driver
*
* Topology:
*   pre-driver: data and drv, as shares of vddq clamped to 0..1, give the levels u0 and e0 (linear,
*     so that no threshold makes the solver's steps stiff); each passes two buffered RC poles of
*     tau = tedge/3.36, which round the input's own edge; with a 20 ps input edge the level's 10-90 %
*     edge is about tedge plus a third (two equal poles alone: 10-90 % = 3.36 tau).
*   output: a pull-up conductance e*u/ron + (1-e)/rtt from vddq to pin and a pull-down conductance
*     e*(1-u)/ron from pin to vss (push-pull, as a driver of ron legs; with e = 0 the pull-up legs
*     alone stay on as the termination). The pin always sees a real impedance: ron when driving,
*     rtt when terminating, never an open or a short.
* Operating point (VDDQ = 0.7 V): driving against a 40 ohm termination to VDDQ at the other end, a 1
*   is VDDQ and a 0 is VDDQ x ron/(ron+40) = 0.322 V; terminating (drv = 0) against a 40 ohm pull-down,
*   the pin sits at VDDQ x 40/(rtt+40) = 0.35 V. A 0 draws VDDQ/(ron+40) = 9.5 mA; a 1 draws nothing.
* Inputs: data and drv are read by the threshold alone (no current); 1 fF and 1 Mohm to vss on each
*   keep the node defined when a bench leaves it floating.
* Bench that exercises it: tests/cases/channel_pod_end.sp (levels and edges; tests/test_channel.py).

.subckt pod_end pin data drv vddq vss params: ron=34 rtt=40 tedge=30p
.param tau_pre = {tedge/3.36}
Cdata data vss 1f
Rdata data vss 1meg
Cdrv drv vss 1f
Rdrv drv vss 1meg
* share of vddq, clamped, output 0..1 V (a level, not a supply)
Bu0 u0 vss V = min(max(V(data,vss)/V(vddq,vss), 0), 1)
Be0 e0 vss V = min(max(V(drv,vss)/V(vddq,vss), 0), 1)
* two poles each: R into C, a unity buffer, R into C
Ru1 u0 u1 1k
Cu1 u1 vss {tau_pre/1k}
Bu2 u2 vss V = V(u1,vss)
Ru3 u2 u3 1k
Cu3 u3 vss {tau_pre/1k}
Re1 e0 e1 1k
Ce1 e1 vss {tau_pre/1k}
Be2 e2 vss V = V(e1,vss)
Re3 e2 e3 1k
Ce3 e3 vss {tau_pre/1k}
* output conductances
Bpu vddq pin I = (V(e3,vss)*V(u3,vss)/{ron} + (1 - V(e3,vss))/{rtt}) * V(vddq,pin)
Bpd pin vss I = V(e3,vss)*(1 - V(u3,vss))/{ron} * V(pin,vss)
.ends pod_end

* dqs_end pin data vddq vss params: ron=40 tedge=30p
*   the DRAM's read strobe driver: push-pull, always driving, series-terminated in its own ron.
*   pin    out    vddq    the DRAM's strobe pad (strobe_line's d_dqs port; the line holds the pad's
*                         200 fF)
*   data   in     vdd     0/vdd logic level of the strobe to drive (a bench clock behind a resistor)
*   vddq   in     supply  the strobe driver's supply (its own port, as pod_end's)
*   vss    in     supply  ground of the driver
* Signalling: the strobe is single-ended, rail to rail on VDDQ. The driver's ron = 40 ohm matches
*   the strobe's line (40 ohm board, a 48 ohm connector at this end), so it launches half the swing
*   into the line; the slice's strobe pin is unterminated (its 200 fF of pad and the gate of
*   strobe_delay's input inverter), so the wave doubles there to the full swing and its reflection
*   is absorbed back in ron (source-series termination). No DC current flows once the line has
*   settled; each edge draws the line's charge, C_line x VDDQ.
* Topology: as pod_end's: data, as a share of vddq clamped to 0..1, gives the level u0 (linear, no
*   threshold); two buffered RC poles of tau = tedge/3.36 round it (10-90 % edge of the level about
*   tedge plus a third with a 20 ps input edge); a pull-up conductance u/ron from vddq to pin and a
*   pull-down conductance (1-u)/ron from pin to vss (push-pull: the pin always sees ron, never an
*   open or a short). The same pre-driver as pod_end's data path, so DQ and strobe leave the DRAM
*   with the same delay and edges.
* Operating point (VDDQ = 0.7 V): data low, pin at 0 V; data high, pin at VDDQ; nothing drawn at rest.
* Inputs: data is read by the level alone (no current); 1 fF and 1 Mohm to vss keep it defined.
* Bench that exercises it: tests/cases/channel_dqs_end.sp (levels, edges, the swing at the far end of
*   strobe_line; tests/test_channel.py).

.subckt dqs_end pin data vddq vss params: ron=40 tedge=30p
.param tau_pre = {tedge/3.36}
Cdata data vss 1f
Rdata data vss 1meg
Bu0 u0 vss V = min(max(V(data,vss)/V(vddq,vss), 0), 1)
Ru1 u0 u1 1k
Cu1 u1 vss {tau_pre/1k}
Bu2 u2 vss V = V(u1,vss)
Ru3 u2 u3 1k
Cu3 u3 vss {tau_pre/1k}
Bpu vddq pin I = V(u3,vss)/{ron} * V(vddq,pin)
Bpd pin vss I = (1 - V(u3,vss))/{ron} * V(pin,vss)
.ends dqs_end
