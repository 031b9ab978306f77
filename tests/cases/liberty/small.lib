/* A small library written for tests/test_liberty_read.py: not any kit's.
   Times in ps and loads in fF, so the reader's conversion to s and F shows. */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_unit : "1V";
  voltage_map (vdd, 1.5);
  nom_temperature : 40;
  default_max_transition : 900;
  lu_table_template (t3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("5, 50");
  }
  cell (buf) {
    area : 1;
    pin (a) {
      direction : input;
      capacitance : 2.5;
      rise_capacitance : 2.4;
      fall_capacitance : 2.6;
      rise_capacitance_range (2.0, 2.8);
      max_transition : 800;
    }
    pin (y) {
      direction : "output";
      function : "a";
      is_pad : true;
      max_capacitance : 60;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        /* from the template: both axes */
        cell_rise (t3x2) {
          values ("100, 200", \
                  "110, 210", \
                  "130, 230");
        }
        rise_transition (t3x2) {
          values ("30, 300", "31, 301", "33, 303");
        }
        /* its own axes, as the kit's p2c tables have */
        cell_fall (t3x2) {
          index_1 ("1, 2");
          index_2 ("7, 70, 700");
          values ("90, 190, 290", \
                  "91, 191, 291");
        }
        fall_transition (t3x2) {
          index_1 ("1, 2");
          index_2 ("7, 70, 700");
          values ("20, 200, 2000", "21, 201, 2001");
        }
      }
    }
  }
}
