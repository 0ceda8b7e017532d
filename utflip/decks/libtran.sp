* Utflip Liberty transient: ${cell} (${subckt}), process corner ${corner}
* A Liberty characterisation run: the cell, flattened (VPB on VPWR, VNB on VGND), driven by a PWL
* source on each input pin (linear ramps: a 20-80 % transition of s runs 0-100 % in s / 0.6) with a
* capacitor on each output pin. Part 1 (the circuit) is loaded once per cell, corner and netlist;
* part 2 (.control) sets supply, temperature, loads and pin waveforms, then runs.
* Netlist: ${netlist}
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1
${devices}${parasitics}
VVPWR VPWR 0 DC 0
VVGND VGND 0 DC 0
${pin_sources}
${loads}
.control
option temp=${temp_c}
alter VVPWR dc=${vdd_v}
${load_alters}
${pin_alters}
save time ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
.endc
.end
