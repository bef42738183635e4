* udleaksheet playback {{{cell}}} {{{corner}}}
.lib cornerMOSlv.lib {{{section}}}
* ngspice expands the leading $PDK_ROOT, which keeps the kit's place out of the deck and its cache key
.include "{{{netlist}}}"
* gear integration, because the trapezoidal rule leaves the supply current ringing after the edge
.option method=gear gmin=1e-15 itl1={{{itl1}}} itl2={{{itl2}}} itl4={{{itl4}}}
.temp {{{temperature}}}

vvdd vdd 0 dc {{{vdd}}}
vvss vss 0 dc 0
{{#inputs}}
v{{{node}}} {{{node}}} 0 pwl 0 0
{{/inputs}}
x1 {{{nodes}}} {{{cell}}}

* the 20 us step limit keeps at least 50 points in each 1 ms averaging window
.control
set num_threads=1
{{#states}}
echo @begin cell={{{cell}}} corner={{{corner}}} state={{{index}}}
{{#drives}}
alter @v{{{node}}}[pwl] = [ 0 {{{from}}} 1u {{{from}}} 1.0001u {{{to}}} ]
{{/drives}}
destroy all
tran 1u 5m 0 20u
let ptotal = -({{{power}}})
meas tran p_early avg ptotal from=3m to=4m
meas tran p_late avg ptotal from=4m to=5m
{{#sources}}
meas tran i_{{{node}}} avg i(v{{{node}}}) from=4m to=5m
{{/sources}}
let steps = length(time)
echo @row cell={{{cell}}} corner={{{corner}}} state={{{index}}} p_early=$&p_early p_late=$&p_late{{#sources}} i_{{{name}}}=$&i_{{{node}}}{{/sources}} steps=$&steps
{{/states}}
.endc
.end
