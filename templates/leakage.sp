* udleaksheet leakage {{{cell}}} {{{corner}}}
.option gmin=1e-15 itl1={{{itl1}}} itl2={{{itl2}}} itl4={{{itl4}}}
.lib cornerMOSlv.lib {{{section}}}

{{{subckt}}}

xdut {{{nodes}}} {{{cell}}}
{{#sources}}
{{{source}}} {{{port}}} 0 dc {{{initial}}}
{{/sources}}

.control
set num_threads=1
* newton, gmin and source stepping stay on, and a step of 0 turns off the transient op, which stops
* after a fixed 10 us rather than at a dc solution and would pass a floating node where the ramp left it
optran 1 1 1 0 1u 0
{{#temperatures}}
option temp={{{temp}}}
{{#states}}
{{#levels}}
alter {{{source}}} dc={{{level}}}
{{/levels}}
destroy all
echo @begin cell={{{cell}}} corner={{{corner}}} temp={{{temp}}} state={{{state}}}
op
{{#nets}}
let {{{vector}}} = v({{{probe}}})
{{/nets}}
{{#device_values}}
let {{{vector}}} = @{{{instance}}}[{{{quantity}}}]
{{/device_values}}
echo @row cell={{{cell}}} corner={{{corner}}} temp={{{temp}}} state={{{state}}}{{#sources}} i_{{{port}}}=$&{{{source}}}#branch{{/sources}}{{#nets}} v_{{{net}}}=$&{{{vector}}}{{/nets}}{{#device_values}} {{{key}}}=$&{{{vector}}}{{/device_values}}
{{/states}}
{{/temperatures}}
.endc

.end
