* thaw stress duty, {{ cell }} at {{ corner }}, {{ run }} (clock period {{ "%g"|format(period_ns) }} ns)
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.options klu{% if solver_options %} {{ solver_options }}{% endif %}

.temp {{ temperature }}

* supplies
vsupply vccd1 0 {{ supply }}
vground vssd1 0 0

* macro
xmacro {{ ports | join(" ") }} {{ cell }}

* clocks, both ports clocked in every cycle
{% for pin, pwl in clocks %}
v{{ pin }} {{ pin }} 0 pwl({{ pwl }})
{% endfor %}

* inputs, each cycle's levels set in the low phase before the edge that captures them
{% for pin, pwl in inputs %}
v{{ pin | replace("[", "_") | replace("]", "") }} {{ pin }} 0 pwl({{ pwl }})
{% endfor %}

.save {% for vector in saved %}v({{ vector }}) {% endfor %}

.tran {{ step_ps }}p {{ stop_ns }}n

.control
run

* read levels at the end of each checked low phase
{% for level in levels %}
meas tran {{ level.name }} find "{{ level.vector }}" at={{ "%.6g"|format(level.time_ns) }}n
{% endfor %}

* gate-low share of each distinct gate and channel, over each measured cycle
{% for condition in conditions %}
let {{ condition.name }} = ({{ condition.expression }})
{% for window in windows %}
meas tran {{ condition.name }}_{{ window.name }} integ {{ condition.name }} from={{ "%.6g"|format(window.start_ns) }}n to={{ "%.6g"|format(window.stop_ns) }}n
{% endfor %}
{% endfor %}
.endc
.end
