/* Two-port test macro with slew and load limits */
library (two_port_ram_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pF);

  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 0.5;

  default_max_transition : 0.07;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1.0;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);

  operating_conditions (typical) {
    process : 1.0;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : typical;

  lu_table_template (DELAY) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.001, 0.002, 0.004");
  }

  lu_table_template (CONSTRAINT) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.04");
    index_2 ("0.01, 0.04");
  }

  type (word) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
  }

  type (address) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
  }

  type (mask) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
  }

  cell (two_port_ram) {
    area : 1234.5;
    dont_use : true;
    memory () {
      type : ram;
      address_width : 2;
      word_width : 4;
    }

    pg_pin (vpwr) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }

    pg_pin (vgnd) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }

    bus (din0) {
      bus_type : word;
      direction : input;
      capacitance : 0.002;
      memory_write () {
        address : addr0;
        clocked_on : clk0;
      }
    }

    bus (dout0) {
      bus_type : word;
      direction : output;
      max_capacitance : 0.004;
      min_capacitance : 0.0015;
      memory_read () {
        address : addr0;
      }
      pin (dout0[3:0]) {
        timing () {
          related_pin : "clk0";
          timing_type : falling_edge;
          timing_sense : non_unate;
          cell_rise (DELAY) {
            values ("0.25, 0.3125, 0.5", \
                    "0.28125, 0.34375, 0.53125", \
                    "0.375, 0.4375, 0.625");
          }
          cell_fall (DELAY) {
            values ("0.125, 0.1875, 0.375", \
                    "0.15625, 0.21875, 0.40625", \
                    "0.25, 0.3125, 0.5");
          }
          rise_transition (DELAY) {
            values ("0.015625, 0.03125, 0.0625", \
                    "0.0234375, 0.0390625, 0.0703125", \
                    "0.03125, 0.046875, 0.078125");
          }
          fall_transition (DELAY) {
            values ("0.0078125, 0.015625, 0.03125", \
                    "0.01171875, 0.01953125, 0.03515625", \
                    "0.015625, 0.0234375, 0.0390625");
          }
        }
      }
    }

    bus (addr0) {
      bus_type : address;
      direction : input;
      capacitance : 0.002;
      max_transition : 0.03;
      timing () {
        related_pin : "clk0";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT) {
          values ("0.1, 0.12", "0.11, 0.13");
        }
        fall_constraint (CONSTRAINT) {
          values ("0.1, 0.12", "0.11, 0.13");
        }
      }
    }

    bus (wmask0) {
      bus_type : mask;
      direction : input;
      capacitance : 0.002;
      max_transition : 0.05;
    }

    bus (wmask1) {
      bus_type : mask;
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "clk0";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT) {
          values ("0.1, 0.12", "0.11, 0.13");
        }
        fall_constraint (CONSTRAINT) {
          values ("0.1, 0.12", "0.11, 0.13");
        }
      }
    }

    pin (csb0) {
      direction : input;
      capacitance : 0.002;
    }

    pin (clk0) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      max_transition : 0.06;
    }
  }
}
