/*
 sg13g2_io_slow_1p08V_1p62V_125C: IHP SG13G2 I/O pad cells, written by tampad
 from its own ngspice runs of the kit's transistor netlist (sg13g2_io.spi).
 Corner min: vdd 1.08 V, iovdd 1.62 V, 125 C.
 sg13g2_IOPadInOut30mA pad->p2c: left out of every corner of this set (typ,
 slow and fast), so that the three libraries read as one set: it misses the
 kit's Liberty at fast and typ (KNOWN_GAPS.md, 'liberty sg13g2_IOPadInOut30mA
 pad->p2c max cell_rise kit median'; 'liberty sg13g2_IOPadInOut30mA pad->p2c
 typ cell_rise kit median').
 sg13g2_IOPadIn pad->p2c: left out of every corner of this set (typ, slow and
 fast), so that the three libraries read as one set: it misses the kit's
 Liberty at fast and typ (KNOWN_GAPS.md, 'liberty sg13g2_IOPadIn pad->p2c max
 cell_rise kit median'; 'liberty sg13g2_IOPadIn pad->p2c typ cell_rise kit
 median').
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
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10, 47");
  }
  cell (sg13g2_IOPadOut4mA) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 139.327;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "4.58021, 6.15282, 7.72027, 9.28668, 13.9826, 18.6774, 76.5714", \
            "4.59982, 6.17276, 7.74018, 9.30633, 14.0023, 18.6971, 76.5912", \
            "4.62542, 6.19793, 7.76547, 9.3316, 14.0276, 18.7224, 76.6166", \
            "4.68867, 6.26144, 7.82887, 9.39501, 14.091, 18.7858, 76.68", \
            "4.8135, 6.38665, 7.95425, 9.5204, 14.2163, 18.9111, 76.8052", \
            "5.08218, 6.6425, 8.21013, 9.77537, 14.4722, 19.167, 77.0611", \
            "5.56799, 7.14194, 8.70957, 10.2758, 14.9718, 19.6666, 77.5607" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "3.43542, 6.37263, 9.32166, 12.2744, 21.137, 30.0008, 139.327", \
            "3.4314, 6.37238, 9.32139, 12.2753, 21.1373, 30.0008, 139.327", \
            "3.43569, 6.37208, 9.32232, 12.2751, 21.1373, 30.0009, 139.327", \
            "3.43453, 6.37248, 9.32153, 12.2753, 21.1373, 30.0008, 139.327", \
            "3.43236, 6.37222, 9.32271, 12.2747, 21.137, 30.0008, 139.327", \
            "3.43245, 6.37233, 9.32267, 12.2749, 21.1372, 30.0009, 139.327", \
            "3.43545, 6.37117, 9.32251, 12.2745, 21.1369, 30.0006, 139.327" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "2.71644, 4.2156, 5.71387, 7.21253, 11.7092, 16.2044, 71.6575", \
            "2.7353, 4.23323, 5.73286, 7.23168, 11.7274, 16.2233, 71.6765", \
            "2.74835, 4.24599, 5.74456, 7.24296, 11.7398, 16.2349, 71.6881", \
            "2.77052, 4.26995, 5.76852, 7.26687, 11.7623, 16.2594, 71.7115", \
            "2.80224, 4.30395, 5.8018, 7.30058, 11.7946, 16.2929, 71.744", \
            "2.8403, 4.34424, 5.84254, 7.34129, 11.831, 16.3332, 71.7864", \
            "2.91111, 4.41188, 5.90804, 7.40658, 11.9024, 16.3985, 71.8517" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "3.3027, 6.15936, 9.02667, 11.8961, 20.5045, 29.115, 135.313", \
            "3.30176, 6.15936, 9.02599, 11.8958, 20.5051, 29.115, 135.313", \
            "3.30174, 6.1589, 9.02749, 11.8963, 20.5046, 29.115, 135.313", \
            "3.29954, 6.16074, 9.02676, 11.8953, 20.5048, 29.1151, 135.313", \
            "3.30091, 6.16088, 9.02669, 11.8949, 20.5051, 29.1147, 135.313", \
            "3.29903, 6.16069, 9.02674, 11.8953, 20.5048, 29.1149, 135.313", \
            "3.29852, 6.16088, 9.02714, 11.8951, 20.5051, 29.1146, 135.313" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadOut16mA) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 35.0686;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "4.48072, 5.43351, 7.05094, 7.83877, 9.0165, 10.1924, 22.7168", \
            "4.50414, 5.45374, 7.07108, 7.85904, 9.03673, 10.2127, 22.737", \
            "4.52658, 5.47923, 7.09653, 7.88439, 9.06197, 10.238, 22.7624", \
            "4.58991, 5.54253, 7.15988, 7.94783, 9.12556, 10.3014, 22.8258", \
            "4.71414, 5.66704, 7.28527, 8.07318, 9.25095, 10.4269, 22.9512", \
            "4.98185, 5.93661, 7.54126, 8.32917, 9.50695, 10.6829, 23.2072", \
            "5.47152, 6.41858, 8.04058, 8.82844, 10.0061, 11.182, 23.7066" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "1.44994, 2.82621, 5.64797, 7.08831, 9.26849, 11.464, 35.0686", \
            "1.45026, 2.82666, 5.64798, 7.0882, 9.26841, 11.4641, 35.0686", \
            "1.4498, 2.82674, 5.64801, 7.08819, 9.26951, 11.4638, 35.0686", \
            "1.45002, 2.82653, 5.64798, 7.08828, 9.2684, 11.4641, 35.0686", \
            "1.45136, 2.82669, 5.64742, 7.08689, 9.26833, 11.4641, 35.0686", \
            "1.45116, 2.82672, 5.64729, 7.08698, 9.26834, 11.4641, 35.0686", \
            "1.45012, 2.82674, 5.64744, 7.08825, 9.26915, 11.4638, 35.0686" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "2.45294, 3.21143, 4.64075, 5.36777, 6.46861, 7.57623, 19.5079", \
            "2.47093, 3.22969, 4.65852, 5.38613, 6.48766, 7.59526, 19.5254", \
            "2.48313, 3.24111, 4.67148, 5.39882, 6.50017, 7.60688, 19.5385", \
            "2.50583, 3.26546, 4.694, 5.42282, 6.52371, 7.63117, 19.5615", \
            "2.53686, 3.29615, 4.72541, 5.45467, 6.5567, 7.66337, 19.5948", \
            "2.58058, 3.33668, 4.7654, 5.49329, 6.58874, 7.697, 19.6274", \
            "2.65167, 3.40541, 4.83163, 5.55947, 6.66005, 7.76786, 19.6984" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "1.52599, 2.74802, 5.44993, 6.84248, 8.95377, 11.0832, 34.0163", \
            "1.52707, 2.74628, 5.45044, 6.84338, 8.95368, 11.0829, 34.0166", \
            "1.52661, 2.74379, 5.45052, 6.84334, 8.95487, 11.0827, 34.0164", \
            "1.528, 2.74719, 5.44808, 6.84223, 8.95511, 11.0831, 34.0166", \
            "1.52838, 2.74395, 5.44882, 6.84266, 8.95379, 11.083, 34.0166", \
            "1.52781, 2.74813, 5.4507, 6.84226, 8.95383, 11.0834, 34.0165", \
            "1.52829, 2.74654, 5.44934, 6.84141, 8.95397, 11.0835, 34.0165" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadOut30mA) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 19.067;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "5.61683, 6.8517, 8.7057, 9.56668, 10.8369, 12.0973, 15.6542", \
            "5.63727, 6.87196, 8.72603, 9.58702, 10.8572, 12.1175, 15.6742", \
            "5.66234, 6.89771, 8.75149, 9.61234, 10.8825, 12.1429, 15.6997", \
            "5.72526, 6.9608, 8.81485, 9.67585, 10.946, 12.2063, 15.7633", \
            "5.85482, 7.08609, 8.94048, 9.8014, 11.0713, 12.3318, 15.8886", \
            "6.12043, 7.34174, 9.19655, 10.0573, 11.3274, 12.5878, 16.1447", \
            "6.60938, 7.84627, 9.69575, 10.5566, 11.8269, 13.0873, 16.6441" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "1.92892, 3.44582, 6.37986, 7.87845, 10.1593, 12.4638, 19.067", \
            "1.92895, 3.44537, 6.38049, 7.8787, 10.1602, 12.4644, 19.067", \
            "1.92701, 3.43932, 6.37717, 7.87971, 10.1601, 12.4646, 19.067", \
            "1.92857, 3.44583, 6.38049, 7.879, 10.1602, 12.4642, 19.0669", \
            "1.92815, 3.44393, 6.38015, 7.87878, 10.16, 12.4646, 19.067", \
            "1.92896, 3.44405, 6.38005, 7.87866, 10.1602, 12.4646, 19.067", \
            "1.92879, 3.44384, 6.37758, 7.87932, 10.1583, 12.4637, 19.0666" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "3.52307, 4.41871, 5.94968, 6.69958, 7.84336, 9.00175, 12.3246", \
            "3.54129, 4.4373, 5.96689, 6.71809, 7.86219, 9.02034, 12.3432", \
            "3.55529, 4.44944, 5.97965, 6.73059, 7.87402, 9.03324, 12.3548", \
            "3.57923, 4.47523, 6.00504, 6.75463, 7.89832, 9.05816, 12.3798", \
            "3.61181, 4.50685, 6.03677, 6.7881, 7.93083, 9.08708, 12.4104", \
            "3.65247, 4.54094, 6.0744, 6.8252, 7.96549, 9.12842, 12.4503", \
            "3.72698, 4.61468, 6.14173, 6.89243, 8.04169, 9.19482, 12.5185" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "2.27817, 3.49227, 6.1986, 7.63293, 9.82642, 12.0493, 18.4405", \
            "2.28062, 3.49267, 6.19921, 7.63363, 9.82616, 12.0494, 18.4404", \
            "2.28156, 3.49296, 6.19944, 7.63312, 9.82573, 12.0497, 18.4403", \
            "2.28206, 3.49145, 6.19799, 7.63144, 9.82662, 12.0498, 18.4401", \
            "2.28174, 3.49144, 6.19632, 7.63379, 9.8254, 12.0504, 18.4403", \
            "2.2856, 3.49255, 6.19967, 7.63377, 9.82657, 12.0494, 18.4403", \
            "2.28688, 3.49251, 6.19723, 7.63259, 9.82553, 12.0492, 18.4405" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0315106;
      rise_capacitance : 0.0315842;
      fall_capacitance : 0.031437;
      max_transition : 2.5;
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
      max_capacitance : 47;
      max_transition : 18.969;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "5.07815, 5.59336, 5.97792, 6.30387, 7.12448, 7.84041, 15.6836", \
            "5.09824, 5.61415, 5.9986, 6.32459, 7.14506, 7.86102, 15.7042", \
            "5.11308, 5.62832, 6.01307, 6.33886, 7.15926, 7.87532, 15.7185", \
            "5.14041, 5.65549, 6.04024, 6.366, 7.18642, 7.90243, 15.7455", \
            "5.17982, 5.69162, 6.07643, 6.40344, 7.2252, 7.9411, 15.7843", \
            "5.22434, 5.7389, 6.123, 6.45242, 7.26846, 7.98442, 15.8276", \
            "5.27465, 5.78843, 6.17378, 6.49897, 7.3204, 8.03634, 15.8795" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.34324, 1.82192, 2.23128, 2.6127, 3.71721, 4.81017, 18.9687", \
            "1.342, 1.82042, 2.22901, 2.61192, 3.71448, 4.80679, 18.9687", \
            "1.3419, 1.8216, 2.22824, 2.61286, 3.7174, 4.80779, 18.969", \
            "1.34251, 1.8202, 2.22729, 2.61238, 3.71408, 4.80857, 18.9687", \
            "1.34177, 1.82212, 2.22978, 2.61052, 3.71624, 4.80717, 18.9688", \
            "1.343, 1.82083, 2.22805, 2.61178, 3.71425, 4.80701, 18.9686", \
            "1.34229, 1.82192, 2.22763, 2.61237, 3.71518, 4.80658, 18.9688" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "3.28737, 3.57982, 3.8322, 4.06334, 4.69332, 5.27563, 12.4166", \
            "3.31168, 3.60356, 3.85538, 4.08697, 4.71672, 5.29974, 12.44", \
            "3.33295, 3.62409, 3.87595, 4.10744, 4.73671, 5.31883, 12.4588", \
            "3.37934, 3.66853, 3.91965, 4.15048, 4.78061, 5.36152, 12.4989", \
            "3.45632, 3.74384, 3.99424, 4.22452, 4.85405, 5.43653, 12.5723", \
            "3.57531, 3.8612, 4.1101, 4.34156, 4.96972, 5.55269, 12.6882", \
            "3.74472, 4.02914, 4.27932, 4.50818, 5.13676, 5.71861, 12.8531" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.86693, 2.15852, 2.46342, 2.76513, 3.69268, 4.68728, 18.3385", \
            "1.86949, 2.16137, 2.46426, 2.76554, 3.69211, 4.68949, 18.3391", \
            "1.87498, 2.16352, 2.46759, 2.76894, 3.69589, 4.68967, 18.3394", \
            "1.88582, 2.17178, 2.47369, 2.77396, 3.69851, 4.69295, 18.3399", \
            "1.89441, 2.17781, 2.478, 2.77762, 3.70379, 4.69537, 18.3406", \
            "1.90308, 2.18147, 2.47802, 2.77889, 3.70338, 4.69856, 18.3405", \
            "1.8996, 2.17529, 2.47603, 2.77491, 3.70224, 4.69505, 18.3401" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
  cell (sg13g2_IOPadVdd) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
  }
  cell (sg13g2_IOPadVss) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
  }
  cell (sg13g2_IOPadIOVdd) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
  }
  cell (sg13g2_IOPadIOVss) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
  }
  cell (sg13g2_IOPadAnalog) {
    area : 14400;
    cell_footprint : "pad_80x180";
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
    pin (pad) {
      direction : inout;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
    pin (padres) {
      direction : inout;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
  }
}
