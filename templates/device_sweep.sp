* udleaksheet device_sweep {{{corner}}}
* the drain currents reach 0.1 pA, under the default abstol of 1 pA at which a dc step may stop iterating
.option gmin=1e-15 abstol=1e-15 itl1={{{itl1}}} itl2={{{itl2}}} itl4={{{itl4}}}
.lib cornerMOSlv.lib {{{section}}}

* nMOS biases against a source at 0 V; the pMOS nodes follow them mirrored
vgate gn 0 dc 0
vdrain dn 0 dc 0
vbulk bn 0 dc 0
egate gp 0 gn 0 -1
edrain dp 0 dn 0 -1
ebulk bp 0 bn 0 -1

{{#devices}}
* {{{label}}} as {{{origin}}}
vd{{{index}}} d{{{side}}} d{{{index}}} dc 0
vg{{{index}}} g{{{side}}} g{{{index}}} dc 0
x{{{index}}} d{{{index}}} g{{{index}}} 0 b{{{side}}} {{{model}}} {{{parameters}}}
{{/devices}}

.control
set num_threads=1
option temp={{{temp}}}
save{{{saved}}}
{{#lines}}
alter vdrain dc={{{vds}}}
alter vbulk dc={{{vbulk}}}
destroy all
echo @begin corner={{{corner}}} vds={{{vds}}} vsb={{{vsb}}}
dc vgate {{{vgs_start}}} {{{vgs_stop}}} {{{vgs_step}}}
{{#rows}}
{{#values}}
let {{{vector}}} = {{{expression}}}
{{/values}}
echo @row corner={{{corner}}} device={{{tag}}} point={{{point}}}{{#values}} {{{key}}}=$&{{{vector}}}{{/values}}
{{/rows}}
{{/lines}}
{{#gates}}
alter vdrain dc={{{vds}}}
alter vbulk dc=0
alter vgate dc={{{vgs}}}
destroy all
echo @begin corner={{{corner}}} gate={{{bias}}}
op
{{#rows}}
echo @row corner={{{corner}}} device={{{tag}}} point={{{bias}}} ig=$&vg{{{index}}}#branch
{{/rows}}
{{/gates}}
.endc

.end
