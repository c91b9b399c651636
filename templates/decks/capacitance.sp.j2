* thaw input capacitance, {{ cell }} at {{ corner }}, charge over swing
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.options klu
.temp {{ temperature }}

* supplies
vsupply vccd1 0 {{ supply }}
vground vssd1 0 0

* macro
xmacro {{ ports | join(" ") }} {{ cell }}

* outputs are left open
* inputs: each pin rises and falls in its own window, the others hold their levels
{% for pin in pins %}
v{{ pin.source }} {{ pin.name }} 0 pwl({{ pin.pwl }})
{% endfor %}

.tran {{ step_ps }}p {{ stop_ns }}n

{% for pin in pins %}
{% if pin.measured %}
.measure tran q_{{ pin.source }}_rise integ i(v{{ pin.source }}) from={{ "%.6g"|format(pin.rise_from) }}n to={{ "%.6g"|format(pin.rise_to) }}n
.measure tran q_{{ pin.source }}_fall integ i(v{{ pin.source }}) from={{ "%.6g"|format(pin.fall_from) }}n to={{ "%.6g"|format(pin.fall_to) }}n
{% endif %}
{% endfor %}
.end
