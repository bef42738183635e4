* udleaksheet gate_sweep {{{corner}}}
* gate currents reach 1 fA at the first steps, under the default abstol of 1 pA
.option gmin=1e-15 abstol=1e-15 itl1={{{itl1}}} itl2={{{itl2}}} itl4={{{itl4}}}
.lib cornerMOSlv.lib {{{section}}}

* nMOS biases against source and bulk at 0 V; the pMOS gate and drain follow them mirrored
vgate gn 0 dc 0
vdrain dn 0 dc 0
egate gp 0 gn 0 -1
edrain dp 0 dn 0 -1

{{#devices}}
* {{{label}}} as {{{origin}}}
vd{{{index}}} d{{{side}}} d{{{index}}} dc 0
vg{{{index}}} g{{{side}}} g{{{index}}} dc 0
x{{{index}}} d{{{index}}} g{{{index}}} 0 0 {{{model}}} {{{parameters}}}
{{/devices}}

.control
set num_threads=1
option temp={{{temp}}}
save{{{saved}}}
{{#families}}
alter vgate dc=0
alter vdrain dc=0
destroy all
echo @begin corner={{{corner}}} point={{{family}}}
dc {{{source}}} 0 {{{vdd}}} {{{step}}}
{{#rows}}
{{#values}}
let {{{vector}}} = vg{{{index}}}#branch[{{{step}}}]
{{/values}}
echo @row corner={{{corner}}} point={{{family}}} device={{{tag}}}{{#values}} {{{key}}}=$&{{{vector}}}{{/values}}
{{/rows}}
{{/families}}
.endc

.end
