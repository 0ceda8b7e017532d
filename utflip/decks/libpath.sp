* Utflip Liberty path check: ${top} mapped onto ${cells}, process corner ${corner}
* The mapped netlist at transistor level: each instance a subcircuit of its kit cell (bodies VPB on
* VPWR, VNB on VGND), wires ideal (no wire parasitics: the STA has no SPEF either). The clock and
* every input port are PWL sources with linear ramps (a 20-80 % transition of s runs 0-100 % in
* s / 0.6), the clock's 50 % points at the edges; a capacitor loads each output port.
* Netlist: ${netlist}
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1
${subckts}
${instances}
VVPWR VPWR 0 DC ${vdd_v}
VVGND VGND 0 DC 0
${sources}
${loads}
.control
option temp=${temp_c}
save time ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
.endc
.end
