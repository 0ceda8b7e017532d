* Utflip device-table diagonal: ${model} w=${w_um} l=${l_um} (um), process ${corner}, ${temp_c} C
* The channel conductance of the table where drain and source are equal (u_d = u_s, the diagonal of
* decks/dcsweep.sp's grid), which its currents cannot give: the drain sits ${sign}*delta above and
* then below the source (Vdel, delta = ${delta_v} V), the source and gate on the grid u = ${u_lo}..${u_hi} V
* by ${u_step} V (applied ${sign}*u, body at 0). Saved: i(vdel) and i(vs) (A), from which the currents
* into the drain (-i(vdel)) and the source (i(vdel) - i(vs)) follow.
* num_threads=1: as decks/dcsweep.sp.
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1 abstol=1e-18 reltol=1e-6
X1 d g s b ${model} w=${w_um} l=${l_um}${geometry}
Vs s 0 0
Vdel d s DC 0
Vg g 0 0
Vb b 0 0
.control
option temp=${temp_c}
set wr_singlescale
set appendwrite
let k = 0
while k < ${n_u}
let vgv = ${sign} * (${u_lo} + k * ${u_step})
alter vg dc = $$&vgv
alter vdel dc = ${d_plus}
dc vs ${v_start} ${v_stop} ${v_step}
wrdata ${out} i(vdel) i(vs)
destroy all
alter vdel dc = ${d_minus}
dc vs ${v_start} ${v_stop} ${v_step}
wrdata ${out} i(vdel) i(vs)
destroy all
let k = k + 1
end
.endc
.end
