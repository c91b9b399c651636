/*
 * Process tt, 1.8 V, 85.0 C
 * sky130_sram_1kbyte_1rw1r_32x256_8 at 85c_1v80_8y_d75: 8 years storing '0' 75 % of the time at 85 C, 1.8 V, process tt
 * Mission profile missions/example.toml. Every PMOS threshold is shifted by the reaction-diffusion model of the
 * iRMW paper (Table I) at the device's recorded stress duty (build/stress, thaw's stress step).
 * Characterised by thaw on the read-path cut in ngspice, in the slowest legal read: both ports
 * reading one row, unselected cells storing the complement, sense amplifiers starting on the slow side,
 * with a 6.5 ns low and a 7 ns high clock phase.
 * Each data device of the sense amplifiers (cross-coupled pair and output driver) ages at its own
 * duty. Of the two orientations, '0' stored 75 % and 25 % of the time, the tables are those of 75 %,
 * the slower on the edge where they differ most. The other orientation reads up to 21.29 % slower in
 * rise_transition.
 * Open item thaw-profile:rd-not-fitted: The reaction-diffusion constants of missions/example.toml are
 * not fitted to sky130, and they give 248 to 377 mV of threshold shift for pfet_01v8 at 85 C over 2 to
 * 8 years at duty 0.75 (ageing model document, section Parameter set).
 * Open item thaw-profile:rd-sources: A, E_a, eta and delta_v of missions/example.toml are mapped onto
 * Table I from the constants of Bhardwaj et al. (CICC 2006) as read in a code file that cites that
 * paper, which was read neither in it nor in Vattikonda et al. (DAC 2006), and alpha has no value read
 * anywhere, though it has no effect at V_DS = 0.
 * Open item thaw-profile:table-one-recovery: Table I drops a recovery term of the source model, so
 * with the constants of missions/example.toml at a 10 ns clock the source model gives 1.7 mV where
 * Table I gives 417.6 mV before the bound (pfet_01v8, 85 C, duty 0.75, 8 years).
 * Setup and hold of addr0 to clk0, addr1 to clk1: each point of each table bisected in 10 steps on a
 * flop bench derived from this point's netlist (the flop of bit 0, which every bit of its bus takes,
 * with its clock buffers and the cells and gates on its nets), a trial passing when the flop output
 * has crossed half the supply by 1.1 times its clock-to-output delay. At the table's centre each class
 * was read on the timing cut at the written value, giving the right word, and 30 % short of it, giving
 * another.
 * Kit check: read at the kit's corner tt_025C_1v80, each port alone, the same cut gives an access-time
 * median error of 448.5 % against the shipped Liberty (limit 25 %), so that corner is not delivered
 * and stands in signoff/pending as thaw:liberty:tt_025C_1v80/present and
 * mission:liberty:tt_025C_1v80/present.
 * Open item thaw-unbuilt:monte-carlo-sigma: Monte Carlo sigma and its ocv_sigma tables are not
 * characterised, and the independent 200-sample reference run at another seed is not built.
 * Open item thaw-unbuilt:constraint-sigma: Sigma of the setup and hold constraints is not
 * characterised.
 * Open item thaw-unbuilt:nmos-pbti: NMOS PBTI is not modelled, so every NMOS keeps its fresh
 * threshold.
 * Open item thaw-miss:invariant:mission:rise_transition:85c_1v80_4y_d75: rise_transition falls from
 * 85c_1v80_4y_d75 to 85c_1v80_8y_d75 (longer mission) in 16 of 30 entries, by up to 6.13 %, while
 * cell_rise grows.
 * Open item thaw-miss:invariant:duty:cell_rise:85c_1v80_8y_d50: cell_rise falls from 85c_1v80_8y_d50
 * to 85c_1v80_8y_d75 (larger duty) in 30 of 30 entries, by up to 0.55 %.
 * Open item thaw-miss:invariant:duty:rise_transition:85c_1v80_8y_d50: rise_transition falls from
 * 85c_1v80_8y_d50 to 85c_1v80_8y_d75 (larger duty) in 30 of 30 entries, by up to 9.73 %.
 * Open item thaw-miss:sense-orientation-per-edge: At a skewed duty every table comes from the stored
 * orientation of the sense devices, whose rising edge is not the slower of the two: the complement
 * reads cell_rise up to 1.26 % slower (85c_1v80_2y_d75) and rise_transition up to 21.3 % slower
 * (85c_1v80_8y_d75).
 * Open item thaw-miss:aged-threshold-constant-current: The constant-current threshold (100 nA x W/L at
 * |V_DS| 50 mV) of every aged PMOS card moves by 92 % to 95 % of its delvto shift at tt 85 C, 13.3 to
 * 29.0 mV short of the 8-year duty 0.75 shifts (limit 1 mV), while ngspice's own vth moves by the
 * shift within 0.42 mV (tests/test_aged.py, design review S7).
 * Open item thaw-miss:sta-slew-at-grid-end: OpenSTA 3.1.0 reports an input slew of exactly the grid's
 * last slew (0.04 ns) as past max_transition with slack 0.00.
 * Open item thaw-miss:sta-ideal-clock-slew: With an ideal clock OpenSTA checks no clock slew against
 * max_transition, so a clock slew past the grid is extrapolated without a report unless the clock is
 * propagated.
 * Left out of this file: setup_rising and hold_rising of din0, wmask0, csb0, web0 and csb1 (open item
 * thaw-unbuilt:other-pin-constraints).
 * Left out of this file: min_pulse_width, minimum_period and internal_power of clk0 and clk1, and
 * leakage_power and cell_leakage_power of the cell (open item thaw-unbuilt:power-and-pulse-width).
 * default_max_transition (0.5 ns in the shipped Liberty) is left out, because OpenSTA applies it to
 * output pins and this file's own output transitions reach 1.22987 ns within max_capacitance. Input
 * slews are bounded by max_transition on every pin whose slew indexes a table.
 * thaw 0.1.0, commit 736ae1a08ec9
 * Profile missions/example.toml, SHA-256 9646d999c804a4e8876d9a6a6609c3d332e919f2a38518fa762605ead7adcec5
 * Kit sky130A under $PDK_ROOT (open_pdks 1.0.493, sky130_fd_pr afc63d29f811, sky130_sram_macros 7b40220ebd47)
 * Simulator ngspice-45
 * Written by thaw run missions/example.toml --point 85c_1v80_8y_d75 --point tt_085C_1v80 --point tt_025C_1v80
 */
library (sky130_sram_1kbyte_1rw1r_32x256_8_85c_1v80_8y_d75) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  resistance_unit : "1kohm";
  leakage_power_unit : "1mW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pF);

  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_fall : 10.0;
  slew_upper_threshold_pct_fall : 90.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_upper_threshold_pct_rise : 90.0;

  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 85.0;
  voltage_map (VCCD1, 1.8);
  voltage_map (VSSD1, 0.0);

  operating_conditions (85c_1v80_8y_d75) {
    process : 1.0;
    voltage : 1.8;
    temperature : 85.0;
  }
  default_operating_conditions : 85c_1v80_8y_d75;

  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.00125, 0.005, 0.04");
    index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
  }

  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.00125, 0.005, 0.04");
    index_2 ("0.00125, 0.005, 0.04");
  }

  type (data) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
  }

  type (addr) {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
  }

  type (wmask) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
  }

  cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
    area : 190712.55;
    interface_timing : true;
    dont_use : true;
    map_only : true;
    dont_touch : true;
    memory () {
      type : ram;
      address_width : 8;
      word_width : 32;
    }

    pg_pin (vccd1) {
      voltage_name : VCCD1;
      pg_type : primary_power;
    }

    pg_pin (vssd1) {
      voltage_name : VSSD1;
      pg_type : primary_ground;
    }

    bus (din0) {
      bus_type : data;
      direction : input;
      capacitance : 0.00402094;
      memory_write () {
        address : addr0;
        clocked_on : clk0;
      }
    }

    bus (dout0) {
      bus_type : data;
      direction : output;
      min_capacitance : 0.0017225;
      max_capacitance : 0.02756;
      memory_read () {
        address : addr0;
      }
      timing () {
        related_pin : "clk0";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "3.42286, 3.44467, 3.46224, 3.52265, 3.5795", \
            "3.42346, 3.44526, 3.46284, 3.52324, 3.58008", \
            "3.43379, 3.45557, 3.47315, 3.53355, 3.59038" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "0.063172, 0.0917089, 0.119716, 0.240992, 0.366997", \
            "0.0630589, 0.0915576, 0.119734, 0.241124, 0.367076", \
            "0.0628448, 0.0913533, 0.119977, 0.241184, 0.367121" \
          );
        }
      }
      timing () {
        related_pin : "clk0";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "3.76022, 3.86195, 3.94594, 4.20019, 4.39457", \
            "3.76088, 3.86262, 3.9466, 4.20086, 4.39524", \
            "3.76824, 3.86998, 3.95396, 4.20822, 4.4026" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "0.677613, 0.742655, 0.808835, 1.03546, 1.22984", \
            "0.67759, 0.742699, 0.808798, 1.03546, 1.22987", \
            "0.677698, 0.742698, 0.808875, 1.03547, 1.22986" \
          );
        }
      }
    }

    bus (addr0) {
      bus_type : addr;
      direction : input;
      capacitance : 0.00402067;
      max_transition : 0.04;
      timing () {
        related_pin : "clk0";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "-0.294922, -0.294922, -0.287031", \
            "-0.296171, -0.295625, -0.287656", \
            "-0.304217, -0.303748, -0.295702" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "-0.229492, -0.229258, -0.217305", \
            "-0.230587, -0.229884, -0.21793", \
            "-0.238009, -0.237306, -0.225353" \
          );
        }
      }
      timing () {
        related_pin : "clk0";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "0.330469, 0.329063, 0.319766", \
            "0.330313, 0.329688, 0.320313", \
            "0.337657, 0.337032, 0.327736" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "0.235547, 0.234532, 0.222579", \
            "0.235862, 0.235158, 0.223204", \
            "0.243205, 0.242502, 0.230549" \
          );
        }
      }
    }

    bus (wmask0) {
      bus_type : wmask;
      direction : input;
      capacitance : 0.00402107;
      max_transition : 0.04;
    }

    pin (csb0) {
      direction : input;
      capacitance : 0.00402067;
    }

    pin (web0) {
      direction : input;
      capacitance : 0.00405678;
    }

    pin (clk0) {
      direction : input;
      clock : true;
      capacitance : 0.0017658;
      max_transition : 0.04;
    }

    bus (dout1) {
      bus_type : data;
      direction : output;
      min_capacitance : 0.0017225;
      max_capacitance : 0.02756;
      memory_read () {
        address : addr1;
      }
      timing () {
        related_pin : "clk1";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "3.57513, 3.59647, 3.61351, 3.67178, 3.72629", \
            "3.57593, 3.59728, 3.61435, 3.67261, 3.72713", \
            "3.58619, 3.60755, 3.62463, 3.68288, 3.73741" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "0.0624004, 0.090041, 0.116927, 0.232751, 0.353612", \
            "0.0625523, 0.0900362, 0.116959, 0.232699, 0.353565", \
            "0.0625742, 0.0899383, 0.116932, 0.23275, 0.353508" \
          );
        }
      }
      timing () {
        related_pin : "clk1";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "3.59748, 3.69209, 3.77012, 4.00654, 4.18767", \
            "3.59825, 3.69286, 3.77089, 4.00731, 4.18844", \
            "3.60545, 3.70007, 3.77809, 4.0145, 4.19564" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.0017225, 0.0043062, 0.00689, 0.017225, 0.02756");
          values ( \
            "0.632489, 0.694771, 0.757012, 0.969072, 1.15238", \
            "0.632483, 0.694767, 0.757022, 0.969104, 1.15237", \
            "0.632601, 0.694775, 0.757077, 0.9691, 1.15235" \
          );
        }
      }
    }

    bus (addr1) {
      bus_type : addr;
      direction : input;
      capacitance : 0.00402076;
      max_transition : 0.04;
      timing () {
        related_pin : "clk1";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "-0.216797, -0.217344, -0.209922", \
            "-0.218439, -0.218048, -0.210626", \
            "-0.226564, -0.226251, -0.218751" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "-0.197266, -0.196563, -0.184376", \
            "-0.197893, -0.197189, -0.185001", \
            "-0.205393, -0.204612, -0.192425" \
          );
        }
      }
      timing () {
        related_pin : "clk1";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "0.266016, 0.265391, 0.257656", \
            "0.266484, 0.266016, 0.258281", \
            "0.273828, 0.273282, 0.265626" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.00125, 0.005, 0.04");
          index_2 ("0.00125, 0.005, 0.04");
          values ( \
            "0.20625, 0.204922, 0.192891", \
            "0.206095, 0.205548, 0.193516", \
            "0.213439, 0.212892, 0.200783" \
          );
        }
      }
    }

    pin (csb1) {
      direction : input;
      capacitance : 0.00402076;
    }

    pin (clk1) {
      direction : input;
      clock : true;
      capacitance : 0.00176582;
      max_transition : 0.04;
    }
  }
}
