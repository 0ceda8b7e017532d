* Utflip junction unit table: ${model} w=${w_um} l=${l_um} (um), process ${corner}, ${temp_c} C
* The drain junction's parts per unit area and per unit perimeter (BSIM4: junction capacitance and
* diode saturation current are linear in the area AD and the perimeter PD - Weffcj, once either is
* nonzero). Three devices: X0 with the extracted tables' junction geometry (${ref}), X1 with
* ${da} um^2 more drain area, X2 with ${dp} um more drain perimeter. Drain and source of each tied
* to the swept node (no channel current), gate and body at 0; the node at ${sign}*u, u on the grid
* ${u_lo}..${u_hi} V by ${u_step} V. Saved per device: the current into its drain (i(vamK), A,
* through a 0 V ammeter) and its drain junction capacitance capbd (F).
* num_threads=1, abstol, reltol: as decks/dcsweep.sp.
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1 abstol=1e-18 reltol=1e-6
X0 d0 g n b ${model} w=${w_um} l=${l_um} ad=${ad} as=${as} pd=${pd} ps=${ps}
X1 d1 g n b ${model} w=${w_um} l=${l_um} ad=${ad_plus} as=${as} pd=${pd} ps=${ps}
X2 d2 g n b ${model} w=${w_um} l=${l_um} ad=${ad} as=${as} pd=${pd_plus} ps=${ps}
Vam0 n d0 0
Vam1 n d1 0
Vam2 n d2 0
Vn n 0 0
Vg g 0 0
Vb b 0 0
.control
option temp=${temp_c}
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) @m.x0.m${model}[capbd] @m.x1.m${model}[capbd] @m.x2.m${model}[capbd]
dc vn ${v_start} ${v_stop} ${v_step}
wrdata ${out} i(vam0) i(vam1) i(vam2) @m.x0.m${model}[capbd] @m.x1.m${model}[capbd] @m.x2.m${model}[capbd]
.endc
.end
