* udleaksheet logic {{{cell}}} {{{corner}}}
.option gmin=1e-15 itl1={{{itl1}}} itl2={{{itl2}}} itl4={{{itl4}}}
.lib cornerMOSlv.lib {{{section}}}

{{{subckt}}}

xdut {{{nodes}}} {{{cell}}}
{{#sources}}
{{{source}}} {{{port}}} 0 dc {{{initial}}}
{{/sources}}

* output pulls
* a behavioural conductance rather than a resistor, so the unloaded op carries exactly zero current
{{#outputs}}
vpull_on_{{{index}}} pull_on_{{{index}}} 0 dc 0
vpull_rail_{{{index}}} pull_rail_{{{index}}} 0 dc 0
bpull_{{{index}}} {{{net}}} 0 i = v(pull_on_{{{index}}}) * (v({{{net}}}) - v(pull_rail_{{{index}}})) / {{{pull}}}
{{/outputs}}

.control
set num_threads=1
* newton, gmin and source stepping stay on, and a step of 0 turns off the transient op, which stops
* after a fixed 10 us rather than at a dc solution and would pass a floating node where the ramp left it
optran 1 1 1 0 1u 0
* each op is kept in a variable, because destroy all clears every vector before the next op
option temp={{{temp}}}
{{#states}}
{{#levels}}
alter {{{source}}} dc={{{level}}}
{{/levels}}
echo @begin cell={{{cell}}} corner={{{corner}}} state={{{state}}}
{{#outputs}}
unset open_{{{index}}} up_{{{index}}} down_{{{index}}}
{{/outputs}}

* unloaded
{{#outputs}}
alter vpull_on_{{{index}}} dc=0
{{/outputs}}
destroy all
op
{{#outputs}}
let out_{{{index}}} = v({{{net}}})
set open_{{{index}}} = $&out_{{{index}}}
{{/outputs}}

* pulled to VDD
{{#outputs}}
alter vpull_on_{{{index}}} dc=1
alter vpull_rail_{{{index}}} dc={{{vdd}}}
{{/outputs}}
destroy all
op
{{#outputs}}
let out_{{{index}}} = v({{{net}}})
set up_{{{index}}} = $&out_{{{index}}}
{{/outputs}}

* pulled to VSS
{{#outputs}}
alter vpull_rail_{{{index}}} dc=0
{{/outputs}}
destroy all
op
{{#outputs}}
let out_{{{index}}} = v({{{net}}})
set down_{{{index}}} = $&out_{{{index}}}
{{/outputs}}

echo @row cell={{{cell}}} corner={{{corner}}} state={{{state}}}{{#outputs}} v_{{{net}}}=$open_{{{index}}} v_{{{net}}}_up=$up_{{{index}}} v_{{{net}}}_down=$down_{{{index}}}{{/outputs}}
{{/states}}
.endc

.end
