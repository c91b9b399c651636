{# Macro Liberty template #}
/*
{% for line in comments %}
 * {{ line }}
{% endfor %}
 */
library ({{ library }}) {
  delay_model : {{ header.delay_model }};
{% for name, value in header.units.items() %}
  {{ name }} : "{{ value }}";
{% endfor %}
  capacitive_load_unit ({{ header.capacitive_load_unit[0] | exact }}, {{ header.capacitive_load_unit[1] }});

{% for name, value in header.thresholds.items() %}
  {{ name }} : {{ value | exact }};
{% endfor %}
{% if header.slew_derate_from_library is not none %}
  slew_derate_from_library : {{ header.slew_derate_from_library | exact }};
{% endif %}

{% if default_max_transition is not none %}
  default_max_transition : {{ default_max_transition | exact }};
{% endif %}
  nom_process : {{ header.nom_process | exact }};
  nom_voltage : {{ model.voltage | exact }};
  nom_temperature : {{ model.temperature | exact }};
{% for name, voltage in voltage_map %}
  voltage_map ({{ name }}, {{ voltage | exact }});
{% endfor %}

  operating_conditions ({{ model.corner }}) {
    process : {{ header.nom_process | exact }};
    voltage : {{ model.voltage | exact }};
    temperature : {{ model.temperature | exact }};
  }
  default_operating_conditions : {{ model.corner }};
{% for template in templates %}

  lu_table_template ({{ template.name }}) {
    variable_1 : {{ template.variables[0] }};
    variable_2 : {{ template.variables[1] }};
    index_1 ("{{ template.index_1 | row }}");
    index_2 ("{{ template.index_2 | row }}");
  }
{% endfor %}
{% for bus_type in bus_types %}

  type ({{ bus_type.name }}) {
    base_type : {{ bus_type.base_type }};
    data_type : {{ bus_type.data_type }};
    bit_width : {{ bus_type.bit_width }};
    bit_from : {{ bus_type.bit_from }};
    bit_to : {{ bus_type.bit_to }};
  }
{% endfor %}

  cell ({{ cell.name }}) {
    area : {{ cell.area | exact }};
{% for name, value in cell.flags.items() %}
    {{ name }} : {{ value }};
{% endfor %}
{% if cell.memory is not none %}
    memory () {
{% for name, value in cell.memory.items() %}
      {{ name }} : {{ value }};
{% endfor %}
    }
{% endif %}
{% for pg_pin in cell.pg_pins %}

    pg_pin ({{ pg_pin.name }}) {
      voltage_name : {{ pg_pin.voltage_name }};
      pg_type : {{ pg_pin.pg_type }};
    }
{% endfor %}
{% for pin in pins %}

    {{ "bus" if pin.is_bus else "pin" }} ({{ pin.name }}) {
{% if pin.is_bus %}
      bus_type : {{ pin.bus_type }};
{% endif %}
      direction : {{ pin.direction }};
{% if pin.clock %}
      clock : true;
{% endif %}
{% if pin.capacitance is not none %}
      capacitance : {{ pin.capacitance | num }};
{% endif %}
{% for name, value in pin.limits.items() %}
      {{ name }} : {{ value | num }};
{% endfor %}
{% for group_name, attributes in pin.memory %}
      {{ group_name }} () {
{% for name, value in attributes.items() %}
        {{ name }} : {{ value }};
{% endfor %}
      }
{% endfor %}
{% for arc in pin.arcs %}
      timing () {
        related_pin : "{{ arc.related_pin }}";
        timing_type : {{ arc.timing_type }};
{% if arc.timing_sense %}
        timing_sense : {{ arc.timing_sense }};
{% endif %}
{% for table in arc.tables %}
        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 | row }}");
          index_2 ("{{ table.index_2 | row }}");
          values ( \
{% for values in table.rows %}
            "{{ values | row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
}
