* Utflip glitch deck: ${cell} (${subckt}) driving ${load_note}, process corner ${corner}
* The driver's inputs sit at one vector's levels (DC); its output net is struck by an ngspice EXP
* current source, amplitude Q/(tau_f - tau_r), tau_r = ${tau_r}, tau_f = ${tau_f}, the same pulse as
* the Qcrit decks: 1to0 pulls charge out of the output (high: its nfets' drains), 0to1 pushes charge
* into it (low: its pfets' drains). The output's excursion past half the supply is the glitch.
* Step window: VWIN drives nothing; its pulse edges fall every tmax over the strike window (as in
* the strike deck), so the steps there are at most that, while the tran's maximum applies after.
* Netlist: ${netlist}
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1
${devices}${parasitics}
VVPWR VPWR 0 DC 0
VVGND VGND 0 DC 0
VWIN utflip_win 0 PULSE(0 0 1 1e-11 1e-11 1e-11 3e-11 1)
${pin_sources}
${load}
ISTRIKE ${strike_from} ${strike_to} EXP(0 0 1 ${tau_r} 1 ${tau_f})
.control
option temp=${temp_c}
alter VVPWR dc=${vdd_v}
${pin_alters}
${load_alters}
alter @ISTRIKE[exp] = [ 0 ${amp} ${t0} ${tau_r} ${t0} ${tau_f} ]
alter @VWIN[pulse] = [ ${window_pulse} ]
save time ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
.endc
.end
