* Utflip capture deck: ${cell} (${subckt}), process corner ${corner}
* CLK-to-Q delay: the cell is first written with the opposite of the measured value, the data
* pins then change, and one edge of the clock (gate) pin captures them (utflip/capture.py).
* Part 1 (the circuit) is the same for every run of this cell, corner and load; part 2 (.control)
* sets supply, temperature and the pin waveforms (PWL, linear ramps), then runs.
* Netlist: ${netlist}
* Load: ${load} F from every output pin to ground.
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
${pin_alters}
save time ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
.endc
.end
