/*
 sg13g2_io_slow_1p08V_1p62V_125C: IHP SG13G2 I/O pad cells, written by tampad
 from its own ngspice runs of the kit's transistor netlist (sg13g2_io.spi).
 Corner min: vdd 1.08 V, iovdd 1.62 V, 125 C.
*/

library (sg13g2_io_slow_1p08V_1p62V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (sg13g2_io_slow_1p08V_1p62V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_slow_1p08V_1p62V_125C;
  voltage_map (vdd, 1.08);
  voltage_map (iovdd, 1.62);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 1.2;
  lu_table_template (delay_template_7x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadOut4mA) {
    pad_cell : true;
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
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0368037;
      rise_capacitance : 0.0368016;
      fall_capacitance : 0.0368058;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 0.238929;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "4.58021, 6.15282, 7.72027, 9.28668, 13.9826, 18.6774", \
            "4.59982, 6.17276, 7.74018, 9.30633, 14.0023, 18.6971", \
            "4.62542, 6.19793, 7.76547, 9.3316, 14.0276, 18.7224", \
            "4.68867, 6.26144, 7.82887, 9.39501, 14.091, 18.7858", \
            "4.8135, 6.38665, 7.95425, 9.5204, 14.2163, 18.9111", \
            "5.08218, 6.6425, 8.21013, 9.77537, 14.4722, 19.167", \
            "5.56799, 7.14194, 8.70957, 10.2758, 14.9718, 19.6666" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "3.43542, 6.37263, 9.32166, 12.2744, 21.137, 30.0008", \
            "3.4314, 6.37238, 9.32139, 12.2753, 21.1373, 30.0008", \
            "3.43569, 6.37208, 9.32232, 12.2751, 21.1373, 30.0009", \
            "3.43453, 6.37248, 9.32153, 12.2753, 21.1373, 30.0008", \
            "3.43236, 6.37222, 9.32271, 12.2747, 21.137, 30.0008", \
            "3.43245, 6.37233, 9.32267, 12.2749, 21.1372, 30.0009", \
            "3.43545, 6.37117, 9.32251, 12.2745, 21.1369, 30.0006" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.71644, 4.2156, 5.71387, 7.21253, 11.7092, 16.2044", \
            "2.7353, 4.23323, 5.73286, 7.23168, 11.7274, 16.2233", \
            "2.74835, 4.24599, 5.74456, 7.24296, 11.7398, 16.2349", \
            "2.77052, 4.26995, 5.76852, 7.26687, 11.7623, 16.2594", \
            "2.80224, 4.30395, 5.8018, 7.30058, 11.7946, 16.2929", \
            "2.8403, 4.34424, 5.84254, 7.34129, 11.831, 16.3332", \
            "2.91111, 4.41188, 5.90804, 7.40658, 11.9024, 16.3985" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "3.3027, 6.15936, 9.02667, 11.8961, 20.5045, 29.115", \
            "3.30176, 6.15936, 9.02599, 11.8958, 20.5051, 29.115", \
            "3.30174, 6.1589, 9.02749, 11.8963, 20.5046, 29.115", \
            "3.29954, 6.16074, 9.02676, 11.8953, 20.5048, 29.1151", \
            "3.30091, 6.16088, 9.02669, 11.8949, 20.5051, 29.1147", \
            "3.29903, 6.16069, 9.02674, 11.8953, 20.5048, 29.1149", \
            "3.29852, 6.16088, 9.02714, 11.8951, 20.5051, 29.1146" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadOut16mA) {
    pad_cell : true;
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
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0368189;
      rise_capacitance : 0.0368547;
      fall_capacitance : 0.0367831;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 0.466478;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "4.48072, 5.43351, 7.05094, 7.83877, 9.0165, 10.1924", \
            "4.50414, 5.45374, 7.07108, 7.85904, 9.03673, 10.2127", \
            "4.52658, 5.47923, 7.09653, 7.88439, 9.06197, 10.238", \
            "4.58991, 5.54253, 7.15988, 7.94783, 9.12556, 10.3014", \
            "4.71414, 5.66704, 7.28527, 8.07318, 9.25095, 10.4269", \
            "4.98185, 5.93661, 7.54126, 8.32917, 9.50695, 10.6829", \
            "5.47152, 6.41858, 8.04058, 8.82844, 10.0061, 11.182" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "1.44994, 2.82621, 5.64797, 7.08831, 9.26849, 11.464", \
            "1.45026, 2.82666, 5.64798, 7.0882, 9.26841, 11.4641", \
            "1.4498, 2.82674, 5.64801, 7.08819, 9.26951, 11.4638", \
            "1.45002, 2.82653, 5.64798, 7.08828, 9.2684, 11.4641", \
            "1.45136, 2.82669, 5.64742, 7.08689, 9.26833, 11.4641", \
            "1.45116, 2.82672, 5.64729, 7.08698, 9.26834, 11.4641", \
            "1.45012, 2.82674, 5.64744, 7.08825, 9.26915, 11.4638" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "2.45294, 3.21143, 4.64075, 5.36777, 6.46861, 7.57623", \
            "2.47093, 3.22969, 4.65852, 5.38613, 6.48766, 7.59526", \
            "2.48313, 3.24111, 4.67148, 5.39882, 6.50017, 7.60688", \
            "2.50583, 3.26546, 4.694, 5.42282, 6.52371, 7.63117", \
            "2.53686, 3.29615, 4.72541, 5.45467, 6.5567, 7.66337", \
            "2.58058, 3.33668, 4.7654, 5.49329, 6.58874, 7.697", \
            "2.65167, 3.40541, 4.83163, 5.55947, 6.66005, 7.76786" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15");
          values ( \
            "1.52599, 2.74802, 5.44993, 6.84248, 8.95377, 11.0832", \
            "1.52707, 2.74628, 5.45044, 6.84338, 8.95368, 11.0829", \
            "1.52661, 2.74379, 5.45052, 6.84334, 8.95487, 11.0827", \
            "1.528, 2.74719, 5.44808, 6.84223, 8.95511, 11.0831", \
            "1.52838, 2.74395, 5.44882, 6.84266, 8.95379, 11.083", \
            "1.52781, 2.74813, 5.4507, 6.84226, 8.95383, 11.0834", \
            "1.52829, 2.74654, 5.44934, 6.84141, 8.95397, 11.0835" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadOut30mA) {
    pad_cell : true;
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
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.036836;
      rise_capacitance : 0.0368505;
      fall_capacitance : 0.0368215;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 0;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "5.61683, 6.8517, 8.7057, 9.56668, 10.8369, 12.0973", \
            "5.63727, 6.87196, 8.72603, 9.58702, 10.8572, 12.1175", \
            "5.66234, 6.89771, 8.75149, 9.61234, 10.8825, 12.1429", \
            "5.72526, 6.9608, 8.81485, 9.67585, 10.946, 12.2063", \
            "5.85482, 7.08609, 8.94048, 9.8014, 11.0713, 12.3318", \
            "6.12043, 7.34174, 9.19655, 10.0573, 11.3274, 12.5878", \
            "6.60938, 7.84627, 9.69575, 10.5566, 11.8269, 13.0873" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "1.92892, 3.44582, 6.37986, 7.87845, 10.1593, 12.4638", \
            "1.92895, 3.44537, 6.38049, 7.8787, 10.1602, 12.4644", \
            "1.92701, 3.43932, 6.37717, 7.87971, 10.1601, 12.4646", \
            "1.92857, 3.44583, 6.38049, 7.879, 10.1602, 12.4642", \
            "1.92815, 3.44393, 6.38015, 7.87878, 10.16, 12.4646", \
            "1.92896, 3.44405, 6.38005, 7.87866, 10.1602, 12.4646", \
            "1.92879, 3.44384, 6.37758, 7.87932, 10.1583, 12.4637" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "3.52307, 4.41871, 5.94968, 6.69958, 7.84336, 9.00175", \
            "3.54129, 4.4373, 5.96689, 6.71809, 7.86219, 9.02034", \
            "3.55529, 4.44944, 5.97965, 6.73059, 7.87402, 9.03324", \
            "3.57923, 4.47523, 6.00504, 6.75463, 7.89832, 9.05816", \
            "3.61181, 4.50685, 6.03677, 6.7881, 7.93083, 9.08708", \
            "3.65247, 4.54094, 6.0744, 6.8252, 7.96549, 9.12842", \
            "3.72698, 4.61468, 6.14173, 6.89243, 8.04169, 9.19482" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "2.27817, 3.49227, 6.1986, 7.63293, 9.82642, 12.0493", \
            "2.28062, 3.49267, 6.19921, 7.63363, 9.82616, 12.0494", \
            "2.28156, 3.49296, 6.19944, 7.63312, 9.82573, 12.0497", \
            "2.28206, 3.49145, 6.19799, 7.63144, 9.82662, 12.0498", \
            "2.28174, 3.49144, 6.19632, 7.63379, 9.8254, 12.0504", \
            "2.2856, 3.49255, 6.19967, 7.63377, 9.82657, 12.0494", \
            "2.28688, 3.49251, 6.19723, 7.63259, 9.82553, 12.0492" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pad_cell : true;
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
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.52682;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.190252, 0.220131, 0.274283, 0.326461, 0.37799, 0.429207", \
            "0.228632, 0.258441, 0.312688, 0.365067, 0.416751, 0.468378", \
            "0.293903, 0.325051, 0.379732, 0.432123, 0.483961, 0.535368", \
            "0.318488, 0.350361, 0.406402, 0.459024, 0.510834, 0.56239", \
            "0.403918, 0.438762, 0.496858, 0.550746, 0.60355, 0.655943", \
            "0.487033, 0.527936, 0.590799, 0.646002, 0.698921, 0.751099", \
            "0.514024, 0.560263, 0.628191, 0.685208, 0.738723, 0.790954" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0945734, 0.145563, 0.249328, 0.354209, 0.459942, 0.566037", \
            "0.0951696, 0.146019, 0.2495, 0.354272, 0.459794, 0.56647", \
            "0.105151, 0.153547, 0.254373, 0.357959, 0.462499, 0.567935", \
            "0.110536, 0.159023, 0.258632, 0.361177, 0.46574, 0.570361", \
            "0.134897, 0.180865, 0.276847, 0.377518, 0.479882, 0.583163", \
            "0.179481, 0.222345, 0.310384, 0.404606, 0.503134, 0.603966", \
            "0.216536, 0.259089, 0.341984, 0.43124, 0.525684, 0.623061" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.602572, 0.645682, 0.709874, 0.762647, 0.810526, 0.854996", \
            "0.640613, 0.683697, 0.747889, 0.800745, 0.848698, 0.893948", \
            "0.739309, 0.782417, 0.84663, 0.899567, 0.947616, 0.993061", \
            "0.792502, 0.835601, 0.899845, 0.952777, 1.00085, 1.04635", \
            "1.06899, 1.11208, 1.17629, 1.22925, 1.27735, 1.32293", \
            "1.63404, 1.67701, 1.74114, 1.79404, 1.84215, 1.88775", \
            "2.13697, 2.18336, 2.25015, 2.30381, 2.35211, 2.39775" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.193719, 0.23168, 0.300376, 0.368306, 0.437303, 0.508207", \
            "0.193735, 0.231651, 0.300292, 0.368297, 0.437428, 0.508538", \
            "0.193575, 0.231518, 0.300296, 0.36831, 0.437721, 0.508515", \
            "0.193562, 0.231562, 0.300291, 0.368312, 0.437735, 0.50856", \
            "0.19358, 0.231554, 0.300181, 0.368392, 0.437246, 0.508855", \
            "0.197575, 0.234967, 0.302945, 0.370535, 0.439221, 0.509973", \
            "0.233274, 0.266606, 0.327959, 0.390611, 0.456322, 0.524136" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0315106;
      rise_capacitance : 0.0315842;
      fall_capacitance : 0.031437;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0257979;
      rise_capacitance : 0.0253717;
      fall_capacitance : 0.026224;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.268311;
      rise_capacitance : 0.268301;
      fall_capacitance : 0.26832;
      max_capacitance : 0;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "5.07815, 5.59336, 5.97792, 6.30387, 7.12448, 7.84041", \
            "5.09824, 5.61415, 5.9986, 6.32459, 7.14506, 7.86102", \
            "5.11308, 5.62832, 6.01307, 6.33886, 7.15926, 7.87532", \
            "5.14041, 5.65549, 6.04024, 6.366, 7.18642, 7.90243", \
            "5.17982, 5.69162, 6.07643, 6.40344, 7.2252, 7.9411", \
            "5.22434, 5.7389, 6.123, 6.45242, 7.26846, 7.98442", \
            "5.27465, 5.78843, 6.17378, 6.49897, 7.3204, 8.03634" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.34324, 1.82192, 2.23128, 2.6127, 3.71721, 4.81017", \
            "1.342, 1.82042, 2.22901, 2.61192, 3.71448, 4.80679", \
            "1.3419, 1.8216, 2.22824, 2.61286, 3.7174, 4.80779", \
            "1.34251, 1.8202, 2.22729, 2.61238, 3.71408, 4.80857", \
            "1.34177, 1.82212, 2.22978, 2.61052, 3.71624, 4.80717", \
            "1.343, 1.82083, 2.22805, 2.61178, 3.71425, 4.80701", \
            "1.34229, 1.82192, 2.22763, 2.61237, 3.71518, 4.80658" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "3.28737, 3.57982, 3.8322, 4.06334, 4.69332, 5.27563", \
            "3.31168, 3.60356, 3.85538, 4.08697, 4.71672, 5.29974", \
            "3.33295, 3.62409, 3.87595, 4.10744, 4.73671, 5.31883", \
            "3.37934, 3.66853, 3.91965, 4.15048, 4.78061, 5.36152", \
            "3.45632, 3.74384, 3.99424, 4.22452, 4.85405, 5.43653", \
            "3.57531, 3.8612, 4.1101, 4.34156, 4.96972, 5.55269", \
            "3.74472, 4.02914, 4.27932, 4.50818, 5.13676, 5.71861" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.86693, 2.15852, 2.46342, 2.76513, 3.69268, 4.68728", \
            "1.86949, 2.16137, 2.46426, 2.76554, 3.69211, 4.68949", \
            "1.87498, 2.16352, 2.46759, 2.76894, 3.69589, 4.68967", \
            "1.88582, 2.17178, 2.47369, 2.77396, 3.69851, 4.69295", \
            "1.89441, 2.17781, 2.478, 2.77762, 3.70379, 4.69537", \
            "1.90308, 2.18147, 2.47802, 2.77889, 3.70338, 4.69856", \
            "1.8996, 2.17529, 2.47603, 2.77491, 3.70224, 4.69505" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadIn) {
    pad_cell : true;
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
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.526826;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.190252, 0.220131, 0.274283, 0.326449, 0.378049, 0.429183", \
            "0.228632, 0.258441, 0.312688, 0.365067, 0.416851, 0.468316", \
            "0.293903, 0.325051, 0.379732, 0.432123, 0.483961, 0.535465", \
            "0.318488, 0.350361, 0.406402, 0.459024, 0.510834, 0.562349", \
            "0.403918, 0.438762, 0.496858, 0.550746, 0.60355, 0.655905", \
            "0.487033, 0.527936, 0.590799, 0.646002, 0.698921, 0.751075", \
            "0.514024, 0.560263, 0.628191, 0.685208, 0.738723, 0.790918" \
          );
        }
        rise_transition (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0945734, 0.145563, 0.249309, 0.354198, 0.4602, 0.566256", \
            "0.0951696, 0.146019, 0.2495, 0.354272, 0.460253, 0.566084", \
            "0.105151, 0.153547, 0.254373, 0.357959, 0.462499, 0.567895", \
            "0.110536, 0.159023, 0.258632, 0.361177, 0.46574, 0.570737", \
            "0.134897, 0.180865, 0.276847, 0.377518, 0.479882, 0.583225", \
            "0.179481, 0.222345, 0.310384, 0.404606, 0.503134, 0.603736", \
            "0.216536, 0.259089, 0.341984, 0.43124, 0.525684, 0.623261" \
          );
        }
        cell_fall (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.602572, 0.645682, 0.709872, 0.762658, 0.810475, 0.855599", \
            "0.640613, 0.683697, 0.747889, 0.800745, 0.848698, 0.894056", \
            "0.739309, 0.782417, 0.846634, 0.899567, 0.947616, 0.993078", \
            "0.792502, 0.835601, 0.899845, 0.952777, 1.00085, 1.04637", \
            "1.06899, 1.11208, 1.17629, 1.22925, 1.27735, 1.32292", \
            "1.63404, 1.67701, 1.74114, 1.79404, 1.84215, 1.88776", \
            "2.13697, 2.18336, 2.25015, 2.30381, 2.35211, 2.39775" \
          );
        }
        fall_transition (delay_template_7x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.193719, 0.23168, 0.300376, 0.368306, 0.437246, 0.50852", \
            "0.193735, 0.231651, 0.300292, 0.368297, 0.437428, 0.507871", \
            "0.193575, 0.231518, 0.300296, 0.36831, 0.437721, 0.508551", \
            "0.193562, 0.231562, 0.300291, 0.368312, 0.437735, 0.508235", \
            "0.19358, 0.231554, 0.300181, 0.368392, 0.437246, 0.508644", \
            "0.197575, 0.234967, 0.302945, 0.370535, 0.439221, 0.510274", \
            "0.233274, 0.266606, 0.327959, 0.390611, 0.456322, 0.523837" \
          );
        }
      }
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.126273;
      rise_capacitance : 0.126274;
      fall_capacitance : 0.126271;
    }
  }
}
