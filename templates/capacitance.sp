* udleaksheet capacitance {{{cell}}} {{{corner}}}
.option gmin=1e-15 itl1={{{itl1}}} itl2={{{itl2}}} itl4={{{itl4}}}
.lib cornerMOSlv.lib {{{section}}}

{{{subckt}}}

vVDD {{{power}}} 0 dc {{{vdd}}}
vVSS {{{ground}}} 0 dc 0

* tran has one maximum step, so the corners of vedges hold the steps small near each edge
vedges edges 0 pwl({{{edges}}})

{{#copies}}
* pin {{{pin}}} side {{{side}}}
x{{{copy}}} {{{nodes}}} {{{cell}}}
{{#drives}}
{{{source}}} {{{node}}} 0 {{{value}}}
{{/drives}}

{{/copies}}
.control
set num_threads=1
option temp={{{temp}}}
destroy all
echo @begin cell={{{cell}}} corner={{{corner}}} analysis=tran
tran {{{step}}} {{{stop}}} 0 {{{max_step}}}
let steps = length(time)
{{#copies}}
echo @begin cell={{{cell}}} corner={{{corner}}} pin={{{pin}}} side={{{side}}}
meas tran q_rise_{{{copy}}} integ i({{{pin_source}}}) from={{{rise_from}}} to={{{rise_to}}}
meas tran q_fall_{{{copy}}} integ i({{{pin_source}}}) from={{{fall_from}}} to={{{fall_to}}}
echo @row cell={{{cell}}} corner={{{corner}}} pin={{{pin}}} side={{{side}}} q_rise=$&q_rise_{{{copy}}} q_fall=$&q_fall_{{{copy}}} steps=$&steps
{{/copies}}
.endc

.end
