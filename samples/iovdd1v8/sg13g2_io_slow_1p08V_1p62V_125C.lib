/*
 sg13g2_io_slow_1p08V_1p62V_125C: IHP SG13G2 I/O pad cells, written by tampad
 from its own ngspice runs of the kit's transistor netlist (sg13g2_io.spi).
 Corner min: vdd 1.08 V, iovdd 1.62 V, 125 C.
 Not written, and why:
 - sg13g2_IOPadInOut30mA c2p_en -> pad (timing_type three_state_enable and
   three_state_disable): not characterised yet (KNOWN_GAPS.md, row lib.pads).
   The pad pin's three_state "c2p_en'" says when the pad floats; OpenSTA
   times no path from c2p_en, whose max_transition is c2p's, 2.5 ns, the axis
   those arcs will take.
 - Power: no leakage_power, internal_power (rise_power, fall_power) or
   power_lut_template group and no cell_leakage_power in any cell: tampad
   measures no power yet (KNOWN_GAPS.md, row lib.pads).
 - rise_capacitance_range, fall_capacitance_range: not written; each input
   pin's capacitance is one figure an edge, the charge its source delivers
   until settled (README, Pin capacitance).
 - input_voltage, output_voltage (vil, vih, vol, voh): not written; OpenSTA
   and Yosys read none, and tampad's IBIS models carry the pads' DC
   behaviour.
 - wire_load, wire_load_selection: not written; a pad's nets are the chip's,
   timed from its extraction or set_load.
 - sg13g2_IOPadVdd, sg13g2_IOPadVss, sg13g2_IOPadIOVdd, sg13g2_IOPadIOVss,
   sg13g2_IOPadAnalog: no timing group and no pin capacitance; tampad
   characterises none of them (README, Supply and analog pads). So no
   sg13g2_IOPadAnalog pad -> pad arc (combinational, from the pin to itself,
   which times no path) and no pad -> padres either.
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
  lu_table_template (delay_template_13x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10, 47");
  }
  cell (sg13g2_IOPadOut4mA) {
    area : 14400;
    cell_footprint : "pad_out_80x180";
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
    cell_footprint : "pad_out_80x180";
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
    cell_footprint : "pad_out_80x180";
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
    cell_footprint : "pad_inout_80x180";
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
      max_capacitance : 0.24;
      max_transition : 0.623061;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.190252, 0.220131, 0.274283, 0.326461, 0.37799, 0.429207", \
            "0.228632, 0.258441, 0.312688, 0.365067, 0.416751, 0.468378", \
            "0.293903, 0.325051, 0.379732, 0.432123, 0.483961, 0.535368", \
            "0.318488, 0.350361, 0.406402, 0.459024, 0.510834, 0.56239", \
            "0.367223, 0.400572, 0.457642, 0.511405, 0.564226, 0.616356", \
            "0.403918, 0.438762, 0.496858, 0.550746, 0.60355, 0.655943", \
            "0.43251, 0.46887, 0.528053, 0.582164, 0.634929, 0.687248", \
            "0.455109, 0.492984, 0.553337, 0.607774, 0.660546, 0.712784", \
            "0.472998, 0.512387, 0.573968, 0.628777, 0.681612, 0.733776", \
            "0.487033, 0.527936, 0.590799, 0.646002, 0.698921, 0.751099", \
            "0.497839, 0.540225, 0.604422, 0.66006, 0.713116, 0.765272", \
            "0.505867, 0.549732, 0.615297, 0.671415, 0.724653, 0.776777", \
            "0.514024, 0.560263, 0.628191, 0.685208, 0.738723, 0.790954" \
          );
        }
        rise_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0945734, 0.145563, 0.249328, 0.354209, 0.459942, 0.566037", \
            "0.0951696, 0.146019, 0.2495, 0.354272, 0.459794, 0.56647", \
            "0.105151, 0.153547, 0.254373, 0.357959, 0.462499, 0.567935", \
            "0.110536, 0.159023, 0.258632, 0.361177, 0.46574, 0.570361", \
            "0.12301, 0.170333, 0.268752, 0.369957, 0.472774, 0.576828", \
            "0.134897, 0.180865, 0.276847, 0.377518, 0.479882, 0.583163", \
            "0.146499, 0.191265, 0.285156, 0.383983, 0.485676, 0.589097", \
            "0.157742, 0.201823, 0.293459, 0.390616, 0.491414, 0.594", \
            "0.168751, 0.212125, 0.301902, 0.39782, 0.496888, 0.598903", \
            "0.179481, 0.222345, 0.310384, 0.404606, 0.503134, 0.603966", \
            "0.189911, 0.232446, 0.319006, 0.411934, 0.509025, 0.608866", \
            "0.200107, 0.242595, 0.327656, 0.419074, 0.51492, 0.613712", \
            "0.216536, 0.259089, 0.341984, 0.43124, 0.525684, 0.623061" \
          );
        }
        cell_fall (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.602572, 0.645682, 0.709874, 0.762647, 0.810526, 0.854996", \
            "0.640613, 0.683697, 0.747889, 0.800745, 0.848698, 0.893948", \
            "0.739309, 0.782417, 0.84663, 0.899567, 0.947616, 0.993061", \
            "0.792502, 0.835601, 0.899845, 0.952777, 1.00085, 1.04635", \
            "0.929446, 0.972549, 1.03677, 1.08973, 1.13783, 1.18337", \
            "1.06899, 1.11208, 1.17629, 1.22925, 1.27735, 1.32293", \
            "1.20973, 1.25279, 1.31698, 1.36991, 1.41803, 1.46363", \
            "1.35106, 1.39411, 1.45827, 1.51121, 1.55931, 1.60491", \
            "1.49265, 1.53566, 1.59977, 1.65269, 1.70081, 1.74642", \
            "1.63404, 1.67701, 1.74114, 1.79404, 1.84215, 1.88775", \
            "1.77453, 1.81763, 1.88185, 1.9348, 1.9829, 2.0285", \
            "1.91312, 1.95685, 2.02144, 2.07447, 2.12261, 2.16819", \
            "2.13697, 2.18336, 2.25015, 2.30381, 2.35211, 2.39775" \
          );
        }
        fall_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.193719, 0.23168, 0.300376, 0.368306, 0.437303, 0.508207", \
            "0.193735, 0.231651, 0.300292, 0.368297, 0.437428, 0.508538", \
            "0.193575, 0.231518, 0.300296, 0.36831, 0.437721, 0.508515", \
            "0.193562, 0.231562, 0.300291, 0.368312, 0.437735, 0.50856", \
            "0.193592, 0.231482, 0.300131, 0.368402, 0.437299, 0.508438", \
            "0.19358, 0.231554, 0.300181, 0.368392, 0.437246, 0.508855", \
            "0.193728, 0.231766, 0.300671, 0.36859, 0.437641, 0.508828", \
            "0.193888, 0.232007, 0.300647, 0.368796, 0.43777, 0.508879", \
            "0.194689, 0.232715, 0.301546, 0.369437, 0.43821, 0.509184", \
            "0.197575, 0.234967, 0.302945, 0.370535, 0.439221, 0.509973", \
            "0.204586, 0.240461, 0.306514, 0.373216, 0.441363, 0.511988", \
            "0.214239, 0.248811, 0.312962, 0.377938, 0.445175, 0.514637", \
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
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0257979;
      rise_capacitance : 0.0253717;
      fall_capacitance : 0.026224;
      max_transition : 2.5;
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
      max_capacitance : 6.33595;
      max_transition : 3.5;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.2683, 2.2683, 3.2683, 4.2683, 7.2683, 10.2683, 47.2683");
          values ( \
            "5.23851, 5.70484, 6.06976, 6.38508, 7.19134, 7.90194, 15.7397", \
            "5.25883, 5.7257, 6.09017, 6.40543, 7.2118, 7.92246, 15.7603", \
            "5.27349, 5.73975, 6.10481, 6.41996, 7.2262, 7.93684, 15.7746", \
            "5.30035, 5.76687, 6.13165, 6.44689, 7.25319, 7.96392, 15.8015", \
            "5.33986, 5.80314, 6.16821, 6.48433, 7.29191, 8.00256, 15.8403", \
            "5.38468, 5.85025, 6.2147, 6.5332, 7.33519, 8.04586, 15.8837", \
            "5.4346, 5.89996, 6.26536, 6.57993, 7.38714, 8.09779, 15.9356" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.2683, 2.2683, 3.2683, 4.2683, 7.2683, 10.2683, 47.2683");
          values ( \
            "1.48421, 1.93292, 2.33327, 2.71062, 3.81227, 4.90824, 19.0731", \
            "1.48288, 1.93327, 2.33412, 2.71138, 3.81208, 4.90735, 19.0727", \
            "1.48336, 1.93302, 2.33443, 2.71071, 3.81319, 4.90836, 19.0738", \
            "1.48432, 1.93417, 2.33408, 2.71219, 3.8128, 4.90811, 19.0728", \
            "1.48439, 1.93339, 2.33137, 2.71134, 3.80991, 4.90506, 19.0729", \
            "1.48406, 1.93563, 2.33426, 2.71396, 3.80841, 4.90748, 19.0729", \
            "1.48419, 1.93474, 2.33335, 2.71425, 3.81182, 4.90533, 19.0727" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.26832, 2.26832, 3.26832, 4.26832, 7.26832, 10.2683, 47.2683");
          values ( \
            "3.36871, 3.64872, 3.89506, 4.12284, 4.74698, 5.32716, 12.4693", \
            "3.3935, 3.6727, 3.91879, 4.14613, 4.77058, 5.3503, 12.4927", \
            "3.41474, 3.69329, 3.93866, 4.16602, 4.79036, 5.37058, 12.5117", \
            "3.4605, 3.73755, 3.98299, 4.20992, 4.83333, 5.4135, 12.5522", \
            "3.53854, 3.81318, 4.05699, 4.28416, 4.90743, 5.48767, 12.6251", \
            "3.65686, 3.93053, 4.17435, 4.4002, 5.02409, 5.60406, 12.7409", \
            "3.82652, 4.09838, 4.34227, 4.56779, 5.19086, 5.77089, 12.906" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.26832, 2.26832, 3.26832, 4.26832, 7.26832, 10.2683, 47.2683");
          values ( \
            "1.93443, 2.23871, 2.54143, 2.84447, 3.77929, 4.78139, 18.4401", \
            "1.93872, 2.2406, 2.54561, 2.84579, 3.77588, 4.78249, 18.4399", \
            "1.94348, 2.24371, 2.54845, 2.849, 3.7806, 4.78425, 18.441", \
            "1.9514, 2.24936, 2.55181, 2.85437, 3.78175, 4.78776, 18.4419", \
            "1.96329, 2.25756, 2.55838, 2.85781, 3.78787, 4.79038, 18.4419", \
            "1.96972, 2.26121, 2.55981, 2.85762, 3.78959, 4.78834, 18.4421", \
            "1.96646, 2.25547, 2.55724, 2.85751, 3.78384, 4.7865, 18.4425" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    cell_footprint : "pad_in_80x180";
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
      max_capacitance : 0.24;
      max_transition : 0.623261;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.190252, 0.220131, 0.274283, 0.326449, 0.378049, 0.429183", \
            "0.228632, 0.258441, 0.312688, 0.365067, 0.416851, 0.468316", \
            "0.293903, 0.325051, 0.379732, 0.432123, 0.483961, 0.535465", \
            "0.318488, 0.350361, 0.406402, 0.459024, 0.510834, 0.562349", \
            "0.367223, 0.400572, 0.457642, 0.511405, 0.564226, 0.616359", \
            "0.403918, 0.438762, 0.496858, 0.550746, 0.60355, 0.655905", \
            "0.43251, 0.46887, 0.528053, 0.582164, 0.634929, 0.687266", \
            "0.455109, 0.492984, 0.553337, 0.607774, 0.660546, 0.712777", \
            "0.472998, 0.512387, 0.573968, 0.628777, 0.681612, 0.733829", \
            "0.487033, 0.527936, 0.590799, 0.646002, 0.698921, 0.751075", \
            "0.497839, 0.540225, 0.604422, 0.66006, 0.713116, 0.765265", \
            "0.505867, 0.549732, 0.615297, 0.671415, 0.724653, 0.776805", \
            "0.514024, 0.560263, 0.628191, 0.685208, 0.738723, 0.790918" \
          );
        }
        rise_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0945734, 0.145563, 0.249309, 0.354198, 0.4602, 0.566256", \
            "0.0951696, 0.146019, 0.2495, 0.354272, 0.460253, 0.566084", \
            "0.105151, 0.153547, 0.254373, 0.357959, 0.462499, 0.567895", \
            "0.110536, 0.159023, 0.258632, 0.361177, 0.46574, 0.570737", \
            "0.12301, 0.170333, 0.268751, 0.369957, 0.472774, 0.576923", \
            "0.134897, 0.180865, 0.276847, 0.377518, 0.479882, 0.583225", \
            "0.146499, 0.191265, 0.285156, 0.383983, 0.485676, 0.588354", \
            "0.157742, 0.201823, 0.293459, 0.390616, 0.491414, 0.594228", \
            "0.168751, 0.212125, 0.301902, 0.39782, 0.496888, 0.59866", \
            "0.179481, 0.222345, 0.310384, 0.404606, 0.503134, 0.603736", \
            "0.189911, 0.232446, 0.319006, 0.411934, 0.509025, 0.608709", \
            "0.200107, 0.242595, 0.327656, 0.419074, 0.51492, 0.613937", \
            "0.216536, 0.259089, 0.341984, 0.43124, 0.525684, 0.623261" \
          );
        }
        cell_fall (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.602572, 0.645682, 0.709872, 0.762658, 0.810475, 0.855599", \
            "0.640613, 0.683697, 0.747889, 0.800745, 0.848698, 0.894056", \
            "0.739309, 0.782417, 0.846634, 0.899567, 0.947616, 0.993078", \
            "0.792502, 0.835601, 0.899845, 0.952777, 1.00085, 1.04637", \
            "0.929444, 0.972549, 1.03677, 1.08973, 1.13783, 1.18339", \
            "1.06899, 1.11208, 1.17629, 1.22925, 1.27735, 1.32292", \
            "1.20973, 1.25279, 1.31698, 1.36991, 1.41803, 1.46363", \
            "1.35106, 1.39411, 1.45827, 1.51121, 1.55931, 1.60492", \
            "1.49265, 1.53566, 1.59977, 1.65269, 1.70081, 1.74641", \
            "1.63404, 1.67701, 1.74114, 1.79404, 1.84215, 1.88776", \
            "1.77453, 1.81763, 1.88185, 1.9348, 1.9829, 2.02849", \
            "1.91312, 1.95685, 2.02144, 2.07447, 2.12261, 2.16818", \
            "2.13697, 2.18336, 2.25015, 2.30381, 2.35211, 2.39775" \
          );
        }
        fall_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.193719, 0.23168, 0.300376, 0.368306, 0.437246, 0.50852", \
            "0.193735, 0.231651, 0.300292, 0.368297, 0.437428, 0.507871", \
            "0.193575, 0.231518, 0.300296, 0.36831, 0.437721, 0.508551", \
            "0.193562, 0.231562, 0.300291, 0.368312, 0.437735, 0.508235", \
            "0.193545, 0.231482, 0.300131, 0.368402, 0.437299, 0.507957", \
            "0.19358, 0.231554, 0.300181, 0.368392, 0.437246, 0.508644", \
            "0.193728, 0.231766, 0.300671, 0.36859, 0.437641, 0.509042", \
            "0.193888, 0.232007, 0.300647, 0.368796, 0.43777, 0.508413", \
            "0.194689, 0.232715, 0.301546, 0.369437, 0.43821, 0.509331", \
            "0.197575, 0.234967, 0.302945, 0.370535, 0.439221, 0.510274", \
            "0.204586, 0.240461, 0.306514, 0.373216, 0.441363, 0.51181", \
            "0.214239, 0.248811, 0.313083, 0.377938, 0.445175, 0.514451", \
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
      max_transition : 3.5;
    }
  }
  cell (sg13g2_IOPadVdd) {
    area : 14400;
    cell_footprint : "pad_vdd_80x180";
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
    cell_footprint : "pad_vss_80x180";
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
    cell_footprint : "pad_iovdd_80x180";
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
    cell_footprint : "pad_iovss_80x180";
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
    cell_footprint : "pad_analog_80x180";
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
