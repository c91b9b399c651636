{% if title is defined %}
* {{ title }}
{% else %}
* thaw access time, {{ cell }} at {{ corner }}, clock transition {{ "%g"|format(slew_ns) }} ns
{% endif %}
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

* clocks: high at power-up, each falling edge starts a read and the next rising edge ends it
{% for clock in clocks %}
v{{ clock.pin }} {{ clock.pin }} 0 pwl({{ clock.pwl }})
{% endfor %}

* static inputs
{% for pin, level in static_inputs %}
v{{ pin | replace("[", "_") | replace("]", "") }} {{ pin }} 0 {{ level }}
{% endfor %}

* addresses, one value per read
{% for pin, pwl in addresses %}
v{{ pin | replace("[", "_") | replace("]", "") }} {{ pin }} 0 pwl({{ pwl }})
{% endfor %}

* output loads, one per bit
{% for pin, load_pf in loads %}
c{{ pin | replace("[", "_") | replace("]", "") }} {{ pin }} 0 {{ "%.6g"|format(load_pf) }}p
{% endfor %}

.save {% for node in saved %}v({{ node }}) {% endfor %}

.tran {{ step_ps }}p {{ stop_ns }}n

* read levels, judged at a fixed time
{% for measure in levels %}
.measure tran {{ measure.name }} find v({{ measure.pin }}) at={{ "%.6g"|format(measure.time_ns) }}n
{% endfor %}

{% if probes %}
* inner nodes, at fixed times
{% for probe in probes %}
.measure tran {{ probe.name }} find v(xmacro.{{ probe.node }}) at={{ "%.6g"|format(probe.time_ns) }}n
{% endfor %}

{% endif %}
{% if delays is defined and delays %}
* flop outputs, from the clock edge that they capture on
{% for delay in delays %}
.measure tran {{ delay.name }} trig v({{ delay.clock }}) val={{ "%.6g"|format(delay.threshold) }} rise={{ delay.count }} targ v(xmacro.{{ delay.node }}) val={{ "%.6g"|format(delay.threshold) }} {{ delay.edge }}=1 td={{ "%.6g"|format(delay.after_ns) }}n
{% endfor %}

{% endif %}
* delays and transitions
{% for measure in edges %}
.measure tran {{ measure.name }}_delay trig v({{ measure.clock }}) val={{ "%.6g"|format(measure.clock_threshold) }} {{ measure.clock_edge }}={{ measure.clock_count }} targ v({{ measure.pin }}) val={{ "%.6g"|format(measure.delay_threshold) }} {{ measure.edge }}=1 td={{ "%.6g"|format(measure.after_ns) }}n
{% if measure.plateau_net %}
.measure tran {{ measure.name }}_plateau find v({{ measure.pin }}) when v(xmacro.{{ measure.plateau_net }})={{ "%.6g"|format(measure.plateau_threshold) }} rise=1 td={{ "%.6g"|format(measure.after_ns) }}n
{% endif %}
.measure tran {{ measure.name }}_transition trig v({{ measure.pin }}) val={{ "%.6g"|format(measure.slew_start) }} {{ measure.edge }}=1 td={{ "%.6g"|format(measure.after_ns) }}n targ v({{ measure.pin }}) val={{ "%.6g"|format(measure.slew_end) }} {{ measure.edge }}=1 td={{ "%.6g"|format(measure.after_ns) }}n
{% endfor %}
.end
