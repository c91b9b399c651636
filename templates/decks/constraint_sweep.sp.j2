* thaw {{ kind }} sweep of {{ data }} to {{ clock }}, {{ edge }} {{ data }}, {{ cell }} at {{ corner }}
* One table point (related pin transition {{ "%g"|format(related_ns) }} ns, constrained pin transition {{ "%g"|format(constrained_ns) }} ns) is swept in
* fixed steps with no bisection. A reference trial with the data edge {{ "%g"|format(reference_ns) }} ns on the passing side sets the
* sampling time: the clock's midpoint plus {{ "%g"|format(pushout) }} times its clock-to-output delay. The data edge then moves in
* {{ coarse_step_ps }} ps steps over {{ coarse | length }} offsets, and in {{ fine_step_ps }} ps steps over the first coarse interval that turns from
* failing to passing. A trial passes when the flop output is past the midpoint of the supply, on the side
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

* clock: high at power-up, low at {{ "%g"|format(clock_fall_ns) }} ns, and the tested rising edge at {{ "%g"|format(edge_ns) }} ns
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
alter @vdata[pulse] = [ {{ "%.6g"|format(first_level) }} {{ "%.6g"|format(second_level) }} $&start $ramp $ramp 20n 40n ]
{% else %}
let width = {{ "%.6g"|format(edge_ns) }}n + $offset - {{ "%.6g"|format(early_ns) }}n - 1.5 * $ramp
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
alter @vclock[pulse] = [ {{ supply }} 0 {{ clock_delay }} {{ clock_fall }} {{ clock_rise }} {{ clock_width }} 20n ]

* reference trial, with the data transition of the bisection's reference for this row ({{ "%g"|format(reference_constrained_ns) }} ns)
set ramp = {{ reference_ramp }}
set offset = {{ "%.6g"|format(reference_ns) }}n
{{ trial() }}
meas tran reference_delay trig v({{ clock }}) val=$half rise=1 targ v({{ output }}) val=$half {{ output_edge }}=1
let tsample = {{ "%.6g"|format(edge_ns) }}n + {{ pushout }} * reference_delay
set tsample = "$&tsample"
echo "sample_time = $tsample"
destroy all

* coarse sweep: keep the last failing offset before the first passing one
set ramp = {{ data_ramp }}
set found = 0
set last = 1
set previous = {{ coarse[0] }}
set fine_fail = {{ coarse[0] }}
{% for offset in coarse %}
set offset = {{ offset }}
{{ trial() }}
{{ judged("coarse" ~ loop.index0) }}
if coarse{{ loop.index0 }}_level {{ "gt" if captured else "lt" }} $half
  if $found eq 0
    if $last eq 0
      set fine_fail = "$previous"
      set found = 1
    end
  end
  set last = 1
else
  set last = 0
end
set previous = "$offset"
destroy all
{% endfor %}

* fine sweep from the last failing coarse offset to the first passing one
echo "fine_fail_end = $fine_fail"
{% for step in fine %}
let offset = $fine_fail + {{ step }}
set offset = "$&offset"
{{ trial() }}
{{ judged("fine" ~ loop.index0) }}
destroy all
{% endfor %}
.endc
.end
