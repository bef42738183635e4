* udleaksheet capacitance playback {{{cell}}} {{{corner}}}
.lib cornerMOSlv.lib {{{section}}}
* ngspice expands the leading $PDK_ROOT, which keeps the kit's place out of the deck and its cache key
.include "{{{netlist}}}"
.option gmin=1e-15 itl1={{{itl1}}} itl2={{{itl2}}} itl4={{{itl4}}}
.temp {{{temperature}}}

vvdd vdd 0 dc {{{vdd}}}
vvss vss 0 dc 0

* tran has one maximum step, so the corners of vedges resolve the 10 ps edge and the RC of the resistor with
* the pin (about 30 ps) and let the steps grow between edges
vedges edges 0 pwl({{{edges}}})

* the charge is taken across a series resistor, not from a source branch current
{{#copies}}
* pin {{{pin}}} side {{{side}}}
v{{{copy}}} {{{drive}}} 0 pwl({{{step}}})
r{{{copy}}} {{{drive}}} {{{pin_node}}} {{{ohms}}}
{{#levels}}
v{{{node}}} {{{node}}} 0 dc {{{volts}}}
{{/levels}}
x{{{copy}}} {{{nodes}}} {{{cell}}}

{{/copies}}
.control
set num_threads=1
destroy all
echo @begin cell={{{cell}}} corner={{{corner}}} analysis=tran
tran {{{tran_step}}} {{{stop}}} 0 {{{max_step}}}
let steps = length(time)
{{#copies}}
echo @begin cell={{{cell}}} corner={{{corner}}} pin={{{pin}}} side={{{side}}}
let i_{{{copy}}} = (v({{{drive}}}) - v({{{pin_node}}})) / {{{ohms}}}
meas tran q_rise_{{{copy}}} integ i_{{{copy}}} from={{{rise_from}}} to={{{rise_to}}}
meas tran q_fall_{{{copy}}} integ i_{{{copy}}} from={{{fall_from}}} to={{{fall_to}}}
echo @row cell={{{cell}}} corner={{{corner}}} pin={{{pin}}} side={{{side}}} q_rise=$&q_rise_{{{copy}}} q_fall=$&q_fall_{{{copy}}} steps=$&steps
{{/copies}}
.endc
.end
