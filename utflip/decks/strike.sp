* Utflip strike deck: ${cell} (${subckt}), process corner ${corner}
* Part 1 (the circuit) is the same for every point of this cell and corner and is loaded once
* per worker; part 2 (.control) sets supply, temperature, stimulus and the strike, then runs.
* Netlist: ${netlist}
* Strike: ngspice EXP current source at the struck drain net, amplitude Q/(tau_f - tau_r),
* tau_r = ${tau_r}, tau_f = ${tau_f}; 1to0 pulls charge out of the net (NMOS drain, net high),
* 0to1 pushes charge into it (PMOS drain, net low).
* Step window: VWIN drives nothing; its pulse edges (set per run) fall every tmax over the strike
* window, so ngspice's steps there are at most that tmax, while the tran's maximum applies elsewhere.
* Start: the operating point holds every storage node at its level for the other bit (BINIT*, a
* conductance to VIC*, released by VINIT within the first ps), so that a written state was written.
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1
${devices}${parasitics}
VVPWR VPWR 0 DC 0
VVGND VGND 0 DC 0
VWIN utflip_win 0 PULSE(0 0 1 1e-11 1e-11 1e-11 3e-11 1)
${pin_sources}
${loads}
${strike_sources}
${init_sources}
.control
option temp=${temp_c}
alter VVPWR dc=${vdd_v}
${pin_alters}
${strike_alters}
${init_alters}
alter @VWIN[pulse] = [ ${window_pulse} ]
save time ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
${postprocess}
.endc
.end
