junction bench: the drain capacitance that the house style's junction geometry adds, a fin
* One nmos_lvt and one pmos_lvt of 3 fins (the kit's INVx1) and of 48 fins (the preamp's input
* pair), each twice: bare (overlap capacitance only, as the kit's model card and cells carry it) and
* with the house style's source/drain geometry (docs/house-style.md, junction geometry: one
* diffusion a terminal, area 27 nm x 33 nm a fin, perimeter 27 nm a fin). Gate and source at their
* off level, the drain at VDDQ/2 behind its own 0 V sense source; an .ac at 1 GHz reads the drain's
* capacitance from the imaginary part of its current.
* Printed, in fF: each device's drain capacitance bare and with geometry, and the junction's added
* capacitance a fin (jn_add_ff_per_fin, jp_add_ff_per_fin at 3 fins; the 48-fin devices show that
* it scales with the fin count).
* Reference, typed in from the kit's extracted standard cells (ASAP7 7.5-track library, extracted
* netlist of INVx1_ASAP7_75t_L, Calibre xACT, typical): 0.0388 fF from each drain's diffusion node
* to ground for its 3-fin devices, 0.0129 fF a fin, plus 0.0087 fF at the contact to its local
* interconnect. kit_diff_ff_per_fin prints that figure; jn_ratio and jp_ratio are this geometry's
* added capacitance against it.
.include bench/models/sources.sp
.param ja=8.91e-16 jp=27e-9

Vdn3 dn3 0 dc {vdd/2} ac 1
Ngn3 dn3 0 0 0 nmos_lvt nfin=3
Vjn3 jn3 0 dc {vdd/2} ac 1
Njn3 jn3 0 0 0 nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Vdn48 dn48 0 dc {vdd/2} ac 1
Ngn48 dn48 0 0 0 nmos_lvt nfin=48
Vjn48 jn48 0 dc {vdd/2} ac 1
Njn48 jn48 0 0 0 nmos_lvt nfin=48 adej={48*ja} pdej={48*jp} asej={48*ja} psej={48*jp}
Vdd vdd 0 {vdd}
Vdp3 dp3 0 dc {vdd/2} ac 1
Ngp3 dp3 vdd vdd vdd pmos_lvt nfin=3
Vjp3 jp3 0 dc {vdd/2} ac 1
Njp3 jp3 vdd vdd vdd pmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}

.control
set num_threads=1
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let cn3_bare_ff = -imag(i(vdn3))/w*1e15
let cn3_jn_ff = -imag(i(vjn3))/w*1e15
let cn48_bare_ff = -imag(i(vdn48))/w*1e15
let cn48_jn_ff = -imag(i(vjn48))/w*1e15
let cp3_bare_ff = -imag(i(vdp3))/w*1e15
let cp3_jn_ff = -imag(i(vjp3))/w*1e15
let jn_add_ff_per_fin = (cn3_jn_ff - cn3_bare_ff)/3
let jn48_add_ff_per_fin = (cn48_jn_ff - cn48_bare_ff)/48
let jp_add_ff_per_fin = (cp3_jn_ff - cp3_bare_ff)/3
let kit_diff_ff_per_fin = 0.0388/3
let jn_ratio = jn_add_ff_per_fin/kit_diff_ff_per_fin
let jp_ratio = jp_add_ff_per_fin/kit_diff_ff_per_fin
print cn3_bare_ff cn3_jn_ff cn48_bare_ff cn48_jn_ff cp3_bare_ff cp3_jn_ff
print jn_add_ff_per_fin jn48_add_ff_per_fin jp_add_ff_per_fin kit_diff_ff_per_fin jn_ratio jp_ratio
rusage all
.endc
.end
