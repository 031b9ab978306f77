/* tampad test library: hand-made tables (tests/test_sta.py), no kit's numbers.
   Pins and power pins as the ihp-sg13g2 pad cells have them. */
library (tampad_sta_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  operating_conditions (tampad_sta_test) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tampad_sta_test;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (sg13g2_IOPadOut4mA) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      max_capacitance : 10;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("1, 4, 10");
          values ( \
            "1.203417, 1.851092, 3.104733", \
            "1.262581, 3.215519", \
            "1.418026, 2.127754, 3.486201" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("1, 4, 10");
          values ( \
            "0.402113, 1.305872, 3.051426", \
            "0.421907, 1.338154, 3.094478", \
            "0.512664, 1.427309, 3.208813" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("1, 4, 10");
          values ( \
            "1.051238, 1.622491, 2.741305", \
            "1.124775, 1.708613, 2.853062", \
            "1.302918, 1.913347, 3.121884" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("1, 4, 10");
          values ( \
            "0.351772, 1.104539, 2.613208", \
            "0.372046, 1.135981, 2.662713", \
            "0.455319, 1.246604, 2.804187" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.0123;
    }
  }
  cell (sg13g2_IOPadIn) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      related_ground_pin : vss;
      related_power_pin : vdd;
      max_capacitance : 0.25;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.081342, 0.112718, 0.171209", \
            "0.093517, 0.125306, 0.184422", \
            "0.121874, 0.154637, 0.215018" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.041207, 0.102655, 0.218731", \
            "0.052418, 0.111872, 0.227346", \
            "0.078823, 0.135517, 0.249302" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.402611, 0.438152, 0.505327", \
            "0.711503, 0.748226, 0.816745", \
            "1.402279, 1.441865, 1.512433" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.061934, 0.123407, 0.241116", \
            "0.063102, 0.124588, 0.242371", \
            "0.072845, 0.133219, 0.251682" \
          );
        }
      }
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      capacitance : 0.2417;
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      max_capacitance : 20;
      capacitance : 0.2893;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("2, 8, 20");
          values ( \
            "0.905114, 1.204327, 1.803516", \
            "0.961283, 1.266904, 1.872241", \
            "1.114452, 1.427813, 2.045619" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("2, 8, 20");
          values ( \
            "0.221306, 0.704418, 1.663207", \
            "0.240519, 0.727683, 1.690334", \
            "0.318844, 0.806121, 1.771945" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("2, 8, 20");
          values ( \
            "0.812047, 1.083625, 1.627418", \
            "0.872391, 1.150714, 1.702263", \
            "1.031608, 1.318446, 1.884175" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("2, 8, 20");
          values ( \
            "0.192618, 0.611349, 1.452207", \
            "0.211734, 0.635186, 1.480652", \
            "0.290263, 0.716025, 1.563318" \
          );
        }
      }
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      related_ground_pin : vss;
      related_power_pin : vdd;
      max_capacitance : 0.25;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.081342, 0.112718, 0.171209", \
            "0.093517, 0.125306, 0.184422", \
            "0.121874, 0.154637, 0.215018" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.041207, 0.102655, 0.218731", \
            "0.052418, 0.111872, 0.227346", \
            "0.078823, 0.135517, 0.249302" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.402611, 0.438152, 0.505327", \
            "0.711503, 0.748226, 0.816745", \
            "1.402279, 1.441865, 1.512433" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 1, 3");
          index_2 ("0.02, 0.1, 0.25");
          values ( \
            "0.061934, 0.123407, 0.241116", \
            "0.063102, 0.124588, 0.242371", \
            "0.072845, 0.133219, 0.251682" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.0131;
    }
    pin (c2p_en) {
      direction : input;
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.0117;
    }
  }
}
