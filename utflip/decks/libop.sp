* Utflip Liberty operating point: ${cell} (${subckt}), process corner ${corner}
* Leakage: the DC operating point with every input pin at a fixed level; the supply current is
* the current into VPWR (i(vvpwr), negative when the cell draws it). gmin (S across each junction
* and from each node; ngspice's default 1e-12) is set per run: the value is taken where it no
* longer moves with gmin. Part 1 is the circuit of the transient deck (libtran.sp) with DC pins.
* Netlist: ${netlist}
.lib "${model_lib}" ${corner}
.option scale=1e-6 num_threads=1
${devices}${parasitics}
VVPWR VPWR 0 DC 0
VVGND VGND 0 DC 0
${pin_sources}
${nodesets}
.control
option temp=${temp_c}
option gmin=${gmin}
alter VVPWR dc=${vdd_v}
${pin_alters}
op
.endc
.end
