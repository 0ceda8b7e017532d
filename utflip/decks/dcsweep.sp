* Utflip device-table sweep: ${model} w=${w_um} l=${l_um} (um), process ${corner}, ${temp_c} C
* One device instantiated exactly as in the cell netlists (scale 1e-6, body as a 4th terminal).
* Applied voltages are ${sign}*u with the body at 0, u on the grid ${u_lo}..${u_hi} V by ${u_step} V
* (sign -1 for PMOS, so that u = sign*(V - Vbody) is the "NMOS-like" bias of either type).
* Outer loop over the gate (alter), inner nested dc sweep of drain (inner) and source (outer).
* Saved: source currents i(vd), i(vs) (A, positive into the source's + node, i.e. out of the
* device terminal), BSIM4 terminal charges qg, qd, qs (C; intrinsic only: BSIM4 reports qd/qs in its
* internal frame, i.e. qd is the charge of the higher (NMOS-like) of drain and source),
* the drain junction capacitance capbd (F) and the gate-drain overlap capacitance cgdo (F; BSIM4
* keeps overlap charges out of qg/qd, and cgdo depends on Vgd only).
* abstol=1e-18 reltol=1e-6: with the defaults (1e-12 A, 1e-3) the sweep's currents stopped
* converging at the pA level (the kit's models have internal body nodes, rbodymod = 1): -6.3e-13 A
* where an op gives 1.19e-13 A (hvt PMOS drain 50 mV above its well, -50 C), and floating stack
* nodes of the solver settled above the supply on such currents.
* num_threads=1: ngspice's BSIM4 OpenMP threads spin at barriers; with more sweeps than cores
* running (CI on 2 cores) a sweep slowed from 20 s to over 30 minutes.
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1 abstol=1e-18 reltol=1e-6
X1 d g s b ${model} w=${w_um} l=${l_um}${geometry}
Vd d 0 0
Vg g 0 0
Vs s 0 0
Vb b 0 0
.control
option temp=${temp_c}
set wr_singlescale
set wr_vecnames
set appendwrite
save i(vd) i(vs) @m.x1.m${model}[qg] @m.x1.m${model}[qd] @m.x1.m${model}[qs] @m.x1.m${model}[capbd] @m.x1.m${model}[cgdo]
let k = 0
while k < ${n_u}
let vgv = ${sign} * (${u_lo} + k * ${u_step})
alter vg dc = $$&vgv
dc vd ${v_start} ${v_stop} ${v_step} vs ${v_start} ${v_stop} ${v_step}
wrdata ${out} i(vd) i(vs) @m.x1.m${model}[qg] @m.x1.m${model}[qd] @m.x1.m${model}[qs] @m.x1.m${model}[capbd] @m.x1.m${model}[cgdo]
destroy all
let k = k + 1
end
.endc
.end
