* thaw operating point, {{ cell }} at {{ corner }}, power-up state of the first read
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.options klu noopiter
.temp {{ temperature }}

* supplies
vsupply vccd1 0 {{ supply }}
vground vssd1 0 0

* macro
xmacro {{ ports | join(" ") }} {{ cell }}

* inputs at their levels in the first read's precharge phase
{% for pin, level in inputs %}
v{{ pin | replace("[", "_") | replace("]", "") }} {{ pin }} 0 {{ level }}
{% endfor %}

.tran 10p 20p

* every inner node at the operating point
{% for name, node in nodes %}
.measure tran {{ name }} find v(xmacro.{{ node }}) at=0
{% endfor %}
.end
