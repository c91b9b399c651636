* thaw {{ kind }} of {{ data }} to {{ clock }}, {{ edge }} {{ data }}, {{ cell }} at {{ corner }}
* Each table point is bisected in this one session. At the first point of each related pin transition, a
* reference trial with the data edge {{ "%g"|format(reference_ns) }} ns on the passing side sets the sampling time: the clock's
* midpoint plus {{ "%g"|format(pushout) }} times its clock-to-output delay. Each point then tries the two ends of its bracket and
* halves it {{ steps }} times. A trial passes when the flop output is past the midpoint of the supply, on the side
* of the value it must capture, at the sampling time.
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.options klu

.temp {{ temperature }}

* supplies
vsupply vccd1 0 {{ supply }}
vground vssd1 0 0

* bench
xbench {{ ports | join(" ") }} {{ bench }}

* nets the bench reads and does not drive, at their start levels
{% for net, level in ties %}
vtie_{{ loop.index }} {{ net }} 0 {{ "%.6g"|format(level) }}
{% endfor %}

* clock: high at power-up, low at {{ "%g"|format(clock_fall_ns) }} ns, and the tested rising edge at {{ "%g"|format(edge_ns) }} ns (altered per point)
vclock {{ clock }} 0 pulse({{ supply }} 0 {{ "%.6g"|format(clock_fall_ns) }}n 1p 1p 1n 20n)

* data: the flop holds {{ held }} at power-up{% if early_ns is not none %}; the data moves to {{ captured }} at {{ "%g"|format(early_ns) }} ns and back at the tested edge{% else %}; the data moves to {{ 1 - held }} at the tested edge{% endif %}

vdata {{ data }} 0 pulse({{ "%.6g"|format(first_level) }} {{ "%.6g"|format(second_level) }} 1n 1p 1p 1n 20n)

* the flop's start state
{% for node, volts in start %}
.ic v({{ node }})={{ "%.6g"|format(volts) }}
{% endfor %}

{% macro trial() %}
{% if early_ns is none %}
let start = {{ "%.6g"|format(edge_ns) }}n - $offset - $ramp / 2
{% else %}
let width = {{ "%.6g"|format(edge_ns) }}n + $offset - {{ "%.6g"|format(early_ns) }}n - 1.5 * $ramp
{% endif %}
{% if early_ns is none %}
alter @vdata[pulse] = [ {{ "%.6g"|format(first_level) }} {{ "%.6g"|format(second_level) }} $&start $ramp $ramp 20n 40n ]
{% else %}
alter @vdata[pulse] = [ {{ "%.6g"|format(first_level) }} {{ "%.6g"|format(second_level) }} {{ "%.6g"|format(early_ns) }}n $ramp $ramp $&width 40n ]
{% endif %}
tran {{ step_ps }}p {{ stop_ns }}n
{% endmacro %}
{% macro judged(name) %}
meas tran {{ name }}_level find v({{ output }}) at=$tsample
echo "{{ name }} = $offset"
{% endmacro %}
* Values pass from one transient to the next as variables, since each transient starts a new plot.
.control
set noaskquit
set half = {{ half }}
{% for point in points %}

* point {{ point.name }}: related pin transition {{ "%g"|format(point.related_ns) }} ns, constrained pin transition {{ "%g"|format(point.constrained_ns) }} ns
alter @vclock[pulse] = [ {{ supply }} 0 {{ point.clock_delay }} {{ point.clock_fall }} {{ point.clock_rise }} {{ point.clock_width }} 20n ]
set ramp = {{ point.data_ramp }}
{% if point.reference == point.name %}
set offset = {{ "%.6g"|format(reference_ns) }}n
{{ trial() }}
meas tran {{ point.name }}_reference_delay trig v({{ clock }}) val=$half rise=1 targ v({{ output }}) val=$half {{ output_edge }}=1
let tsample = {{ "%.6g"|format(edge_ns) }}n + {{ pushout }} * {{ point.name }}_reference_delay
set tsample = "$&tsample"
echo "{{ point.name }}_sample_time = $tsample"
destroy all
{% endif %}
{% if point.neighbour %}
let pass_end = ${{ point.neighbour }}_value + {{ "%.6g"|format(neighbour_ns) }}n
let fail_end = ${{ point.neighbour }}_value - {{ "%.6g"|format(neighbour_ns) }}n
set passing = "$&pass_end"
set failing = "$&fail_end"
{% else %}
set passing = {{ "%.6g"|format(pass_end_ns) }}n
set failing = {{ "%.6g"|format(fail_end_ns) }}n
{% endif %}
set offset = "$passing"
{{ trial() }}
{{ judged(point.name ~ "_pass_end") }}
destroy all
set offset = "$failing"
{{ trial() }}
{{ judged(point.name ~ "_fail_end") }}
destroy all
{% for step in range(steps) %}
let offset = ($passing + $failing) / 2
set offset = "$&offset"
{{ trial() }}
{{ judged(point.name ~ "_step" ~ step) }}
if {{ point.name }}_step{{ step }}_level {{ "gt" if captured else "lt" }} $half
  set passing = "$offset"
else
  set failing = "$offset"
end
destroy all
{% endfor %}
set {{ point.name }}_value = "$passing"
echo "{{ point.name }}_value = $passing"
{% endfor %}
.endc
.end
