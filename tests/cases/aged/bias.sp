* thaw aged bias bench, {title}
{model_lines}
.include "{netlist}"
.options klu
.temp {temperature}

* every device sees the same bias, source and bulk at the supply
vsupply vccd1 0 {supply}
vgate g 0 {gate}
vdrain d 0 {drain}
xmacro d g vccd1 {cell}

.op
{control}
.end
