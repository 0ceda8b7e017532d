* Utflip strike deck: ${cell} (${subckt}), process corner ${corner}
* Part 1 (the circuit) is the same for every point of this cell and corner and is loaded once
* per worker; part 2 (.control) sets supply, temperature, stimulus and the strike, then runs.
* Netlist: the kit's plain netlist of the cell, flattened (VPB on VPWR, VNB on VGND).
* Strike: ngspice EXP current source at the struck drain net, amplitude Q/(tau_f - tau_r),
* tau_r = ${tau_r}, tau_f = ${tau_f}; 1to0 pulls charge out of the net (NMOS drain, net high),
* 0to1 pushes charge into it (PMOS drain, net low).
.lib "${model_lib}" ${corner}
.option scale=1e-6
${devices}
VVPWR VPWR 0 DC 0
VVGND VGND 0 DC 0
${pin_sources}
${loads}
${strike_sources}
.control
option temp=${temp_c}
alter VVPWR dc=${vdd_v}
${pin_alters}
${strike_alters}
save time ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
${postprocess}
.endc
.end
