/*
 sg13g2_io_typ_1p2V_1p8V_25C: IHP SG13G2 I/O pad cells, written by tampad
 from its own ngspice runs of the kit's transistor netlist (sg13g2_io.spi).
 Corner typ: vdd 1.2 V, iovdd 1.8 V, 25 C.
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

library (sg13g2_io_typ_1p2V_1p8V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_io_typ_1p2V_1p8V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_1p8V_25C;
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 1.8);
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
      capacitance : 0.0388895;
      rise_capacitance : 0.0389151;
      fall_capacitance : 0.0388639;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 88.8418;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "2.71328, 3.71259, 4.70698, 5.69985, 8.67635, 11.6519, 48.344", \
            "2.73286, 3.73242, 4.7267, 5.71934, 8.69589, 11.6715, 48.3636", \
            "2.7559, 3.75533, 4.74941, 5.74229, 8.71886, 11.6944, 48.3865", \
            "2.81673, 3.81683, 4.81096, 5.80389, 8.7804, 11.756, 48.4481", \
            "2.92256, 3.92676, 4.92102, 5.91389, 8.89038, 11.866, 48.5582", \
            "3.1232, 4.11765, 5.10644, 6.09931, 9.07584, 12.0514, 48.7435", \
            "3.49398, 4.49008, 5.46908, 6.46198, 9.43837, 12.414, 49.1061" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "2.17459, 4.05286, 5.93387, 7.81579, 13.4674, 19.12, 88.8418", \
            "2.17458, 4.05285, 5.93414, 7.81567, 13.4674, 19.12, 88.8416", \
            "2.1736, 4.05283, 5.93381, 7.81677, 13.4675, 19.12, 88.8417", \
            "2.17345, 4.05279, 5.93258, 7.81538, 13.4674, 19.12, 88.8416", \
            "2.17412, 4.05285, 5.93384, 7.8158, 13.4674, 19.12, 88.8418", \
            "2.17365, 4.05272, 5.93382, 7.81583, 13.4676, 19.12, 88.8416", \
            "2.17404, 4.05284, 5.93394, 7.81633, 13.4666, 19.1198, 88.8416" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.44854, 2.26263, 3.07491, 3.88734, 6.32467, 8.76194, 38.8261", \
            "1.46742, 2.28134, 3.09358, 3.90604, 6.34357, 8.78055, 38.8452", \
            "1.47788, 2.29129, 3.10432, 3.91688, 6.35368, 8.79137, 38.8554", \
            "1.4953, 2.30774, 3.12218, 3.93337, 6.37188, 8.80798, 38.8727", \
            "1.51449, 2.32995, 3.14109, 3.95357, 6.39103, 8.82969, 38.8939", \
            "1.54785, 2.36319, 3.17618, 3.98859, 6.42591, 8.86336, 38.9276", \
            "1.60988, 2.42369, 3.2355, 4.04796, 6.48552, 8.92308, 38.9874" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.77903, 3.32148, 4.86794, 6.41411, 11.0608, 15.7066, 73.0202", \
            "1.78076, 3.31985, 4.8664, 6.41606, 11.0598, 15.7067, 73.0206", \
            "1.77945, 3.32273, 4.86881, 6.41471, 11.0605, 15.7071, 73.0207", \
            "1.78101, 3.32273, 4.86896, 6.41391, 11.0605, 15.7069, 73.0205", \
            "1.77918, 3.32274, 4.86894, 6.41607, 11.0604, 15.7071, 73.0206", \
            "1.77807, 3.32237, 4.86885, 6.41419, 11.0608, 15.7068, 73.0206", \
            "1.78043, 3.3223, 4.86694, 6.41604, 11.0603, 15.7066, 73.021" \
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
      capacitance : 0.0388874;
      rise_capacitance : 0.0389123;
      fall_capacitance : 0.0388625;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 22.352;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "2.59789, 3.18556, 4.20564, 4.70532, 5.45178, 6.19711, 14.1347", \
            "2.62037, 3.20839, 4.22562, 4.72555, 5.47204, 6.21692, 14.1543", \
            "2.64382, 3.23354, 4.24872, 4.74865, 5.49455, 6.23986, 14.1772", \
            "2.7014, 3.29041, 4.31021, 4.81014, 5.55603, 6.30133, 14.2387", \
            "2.80907, 3.39068, 4.42005, 4.91979, 5.66621, 6.41159, 14.3488", \
            "3.00295, 3.59313, 4.61227, 5.10523, 5.85117, 6.5963, 14.5342", \
            "3.3765, 3.96155, 4.98216, 5.46816, 6.21464, 6.96002, 14.8975" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "0.873412, 1.75334, 3.56528, 4.49343, 5.88848, 7.29148, 22.3519", \
            "0.874312, 1.75302, 3.56749, 4.49183, 5.88857, 7.29145, 22.3518", \
            "0.873983, 1.75399, 3.56791, 4.49157, 5.88776, 7.2915, 22.352", \
            "0.873509, 1.75362, 3.56798, 4.49157, 5.88774, 7.29147, 22.352", \
            "0.873534, 1.75434, 3.56601, 4.49159, 5.88852, 7.29145, 22.3517", \
            "0.873315, 1.7534, 3.5705, 4.49316, 5.888, 7.2908, 22.3519", \
            "0.874121, 1.75467, 3.56564, 4.49153, 5.88857, 7.29145, 22.3519" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "1.39642, 1.82805, 2.60557, 2.99827, 3.59255, 4.19046, 10.6499", \
            "1.41485, 1.84683, 2.62381, 3.01649, 3.61047, 4.20995, 10.669", \
            "1.42547, 1.85742, 2.63467, 3.02781, 3.62183, 4.21968, 10.6793", \
            "1.44309, 1.87416, 2.65151, 3.0441, 3.63758, 4.2363, 10.6956", \
            "1.46372, 1.8931, 2.67105, 3.06376, 3.65785, 4.25612, 10.7168", \
            "1.49834, 1.92745, 2.70627, 3.09828, 3.69205, 4.29093, 10.7497", \
            "1.55695, 1.98837, 2.76571, 3.15865, 3.75259, 4.35083, 10.8098" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "0.920328, 1.55836, 2.99386, 3.7376, 4.86812, 6.01121, 18.3674", \
            "0.920264, 1.55699, 2.99429, 3.73739, 4.86804, 6.01111, 18.3669", \
            "0.921675, 1.5591, 2.99422, 3.73752, 4.86792, 6.01121, 18.3672", \
            "0.920716, 1.55974, 2.99181, 3.73995, 4.86763, 6.01036, 18.3674", \
            "0.920387, 1.5594, 2.99317, 3.7364, 4.86814, 6.01098, 18.3674", \
            "0.920924, 1.55708, 2.99439, 3.73785, 4.86962, 6.01062, 18.3674", \
            "0.921314, 1.55871, 2.99423, 3.73553, 4.86906, 6.01057, 18.3671" \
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
      capacitance : 0.0388595;
      rise_capacitance : 0.0388453;
      fall_capacitance : 0.0388737;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 12.1224;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "3.27089, 4.01889, 5.17254, 5.71367, 6.51575, 7.31345, 9.56685", \
            "3.29121, 4.03884, 5.1928, 5.73393, 6.53588, 7.33365, 9.5867", \
            "3.31733, 4.06185, 5.21574, 5.75683, 6.55885, 7.35654, 9.60966", \
            "3.37653, 4.12312, 5.27725, 5.81833, 6.62035, 7.41805, 9.67115", \
            "3.4759, 4.22341, 5.38701, 5.92804, 6.73039, 7.52793, 9.7812", \
            "3.6807, 4.42307, 5.57246, 6.11348, 6.91546, 7.71319, 9.96632", \
            "4.04935, 4.79297, 5.93545, 6.47676, 7.27894, 8.07659, 10.3296" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "1.14926, 2.1067, 3.99947, 4.95772, 6.42192, 7.8989, 12.122", \
            "1.15005, 2.10731, 3.99953, 4.95995, 6.41994, 7.89885, 12.1219", \
            "1.14924, 2.10747, 3.99702, 4.95932, 6.42001, 7.89869, 12.1217", \
            "1.15001, 2.10624, 3.99753, 4.9593, 6.42, 7.89872, 12.1217", \
            "1.14995, 2.10844, 3.99949, 4.95774, 6.42004, 7.89882, 12.1224", \
            "1.15009, 2.10532, 3.99937, 4.95766, 6.42204, 7.89828, 12.1218", \
            "1.1504, 2.10534, 3.9944, 4.95806, 6.42286, 7.89881, 12.122" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "2.06692, 2.58389, 3.44352, 3.85187, 4.46687, 5.09042, 6.88328", \
            "2.08483, 2.60141, 3.46198, 3.87064, 4.48601, 5.10883, 6.90169", \
            "2.09653, 2.6119, 3.47283, 3.88119, 4.49619, 5.1195, 6.91289", \
            "2.11341, 2.62902, 3.48923, 3.89764, 4.51359, 5.13613, 6.92921", \
            "2.13372, 2.64831, 3.50953, 3.91768, 4.53401, 5.15551, 6.94933", \
            "2.1688, 2.68314, 3.54407, 3.95242, 4.56677, 5.19107, 6.98385", \
            "2.22954, 2.74204, 3.60276, 4.01089, 4.62598, 5.24939, 7.04226" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "1.41251, 2.06123, 3.479, 4.23424, 5.40372, 6.59029, 10.0123", \
            "1.41284, 2.06186, 3.47899, 4.2376, 5.40202, 6.5903, 10.0123", \
            "1.41336, 2.0627, 3.47897, 4.23431, 5.40386, 6.5898, 10.0123", \
            "1.41269, 2.06346, 3.4783, 4.23702, 5.40388, 6.58927, 10.0102", \
            "1.41413, 2.06343, 3.47904, 4.23552, 5.40376, 6.58839, 10.0123", \
            "1.41458, 2.06321, 3.4757, 4.23418, 5.40293, 6.59055, 10.0123", \
            "1.41466, 2.06203, 3.4791, 4.23487, 5.40259, 6.59087, 10.0124" \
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
      max_transition : 0.414975;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.125912, 0.144273, 0.178016, 0.210692, 0.243053, 0.275258", \
            "0.154395, 0.173288, 0.207191, 0.239913, 0.272276, 0.304586", \
            "0.186157, 0.206237, 0.241364, 0.274844, 0.30787, 0.340428", \
            "0.195955, 0.216556, 0.251931, 0.285414, 0.318352, 0.351178", \
            "0.210483, 0.23245, 0.268666, 0.302177, 0.335092, 0.367746", \
            "0.215634, 0.239004, 0.276199, 0.309901, 0.34277, 0.375291", \
            "0.214502, 0.239273, 0.277571, 0.311536, 0.344371, 0.376917", \
            "0.208744, 0.23487, 0.274375, 0.308683, 0.341592, 0.374028", \
            "0.199366, 0.226799, 0.267569, 0.302293, 0.335282, 0.367674", \
            "0.187051, 0.215724, 0.257807, 0.292998, 0.326102, 0.358507", \
            "0.172279, 0.202126, 0.245545, 0.281261, 0.314502, 0.346959", \
            "0.155409, 0.186369, 0.231134, 0.267422, 0.30089, 0.333331", \
            "0.123356, 0.15603, 0.203024, 0.24037, 0.274241, 0.306775" \
          );
        }
        rise_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0582816, 0.0910306, 0.158045, 0.225795, 0.294108, 0.362477", \
            "0.0630602, 0.0946358, 0.160236, 0.227249, 0.294978, 0.363385", \
            "0.0729504, 0.103619, 0.167985, 0.233563, 0.300531, 0.36819", \
            "0.0775425, 0.107544, 0.170815, 0.236519, 0.30285, 0.370226", \
            "0.0884634, 0.117201, 0.178043, 0.241966, 0.308234, 0.375448", \
            "0.0987675, 0.126753, 0.185368, 0.24804, 0.313018, 0.379281", \
            "0.108561, 0.136074, 0.192953, 0.253899, 0.317916, 0.383112", \
            "0.11786, 0.145311, 0.200757, 0.260306, 0.323111, 0.387518", \
            "0.126773, 0.154303, 0.208483, 0.266861, 0.32835, 0.392252", \
            "0.135307, 0.163068, 0.216216, 0.273161, 0.334111, 0.397077", \
            "0.143577, 0.171611, 0.223989, 0.279912, 0.339629, 0.401519", \
            "0.151535, 0.179932, 0.231676, 0.286604, 0.345316, 0.406585", \
            "0.164302, 0.193543, 0.244585, 0.297736, 0.355292, 0.414975" \
          );
        }
        cell_fall (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.404803, 0.43188, 0.472072, 0.504937, 0.534483, 0.562375", \
            "0.450777, 0.477852, 0.518058, 0.550968, 0.580613, 0.608571", \
            "0.557732, 0.584793, 0.625005, 0.657934, 0.687646, 0.715671", \
            "0.613386, 0.640443, 0.68065, 0.713575, 0.743304, 0.771338", \
            "0.754649, 0.781695, 0.821881, 0.8548, 0.884532, 0.912579", \
            "0.897244, 0.924265, 0.964421, 0.997335, 1.02707, 1.05513", \
            "1.04022, 1.06718, 1.10732, 1.1402, 1.16994, 1.198", \
            "1.18248, 1.20948, 1.24965, 1.28256, 1.3123, 1.34035", \
            "1.32193, 1.34974, 1.39039, 1.42342, 1.4532, 1.48125", \
            "1.4569, 1.48608, 1.52835, 1.5619, 1.59184, 1.61998", \
            "1.58849, 1.61875, 1.6625, 1.69712, 1.72764, 1.75602", \
            "1.7172, 1.74847, 1.79355, 1.82895, 1.86009, 1.88902", \
            "1.92628, 1.95911, 2.0064, 2.04308, 2.07498, 2.10442" \
          );
        }
        fall_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.123045, 0.147126, 0.189808, 0.231576, 0.274608, 0.318191", \
            "0.12293, 0.147029, 0.189889, 0.231733, 0.274611, 0.318139", \
            "0.122797, 0.146939, 0.189824, 0.231833, 0.274596, 0.317835", \
            "0.122783, 0.146909, 0.189629, 0.231856, 0.274342, 0.317833", \
            "0.122778, 0.146948, 0.189912, 0.231895, 0.274455, 0.317917", \
            "0.122935, 0.147142, 0.189941, 0.232024, 0.274639, 0.318191", \
            "0.12394, 0.148063, 0.190876, 0.23257, 0.275189, 0.318533", \
            "0.129346, 0.152269, 0.193588, 0.234703, 0.27694, 0.320072", \
            "0.138671, 0.160717, 0.200389, 0.240076, 0.280997, 0.322978", \
            "0.149397, 0.170963, 0.209322, 0.248073, 0.288016, 0.329676", \
            "0.159412, 0.181536, 0.219371, 0.256875, 0.296207, 0.336908", \
            "0.169144, 0.191464, 0.229564, 0.266362, 0.304525, 0.34463", \
            "0.184869, 0.207575, 0.245403, 0.281701, 0.319178, 0.358199" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0331701;
      rise_capacitance : 0.0333001;
      fall_capacitance : 0.0330402;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0270746;
      rise_capacitance : 0.0266894;
      fall_capacitance : 0.0274598;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.253532;
      rise_capacitance : 0.253531;
      fall_capacitance : 0.253534;
      max_capacitance : 12.0906;
      max_transition : 3.5;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.25353, 2.25353, 3.25353, 4.25353, 7.25353, 10.2535, 47.2535");
          values ( \
            "3.04603, 3.32495, 3.54398, 3.73453, 4.22669, 4.66748, 9.61881", \
            "3.06124, 3.34027, 3.55939, 3.74997, 4.24208, 4.6829, 9.6342", \
            "3.07202, 3.35114, 3.57039, 3.76105, 4.25337, 4.69408, 9.64553", \
            "3.09009, 3.36847, 3.58844, 3.77867, 4.27101, 4.71181, 9.66342", \
            "3.11335, 3.39179, 3.61037, 3.80078, 4.29228, 4.7347, 9.68599", \
            "3.13823, 3.41646, 3.63518, 3.82542, 4.31752, 4.75913, 9.70933", \
            "3.16655, 3.445, 3.66404, 3.85467, 4.34524, 4.7856, 9.73588" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.25353, 2.25353, 3.25353, 4.25353, 7.25353, 10.2535, 47.2535");
          values ( \
            "0.873579, 1.15421, 1.40402, 1.64306, 2.34328, 3.0476, 12.1266", \
            "0.873838, 1.15421, 1.40405, 1.64369, 2.3434, 3.04674, 12.1261", \
            "0.874414, 1.15398, 1.40391, 1.64303, 2.34248, 3.04906, 12.1266", \
            "0.873873, 1.15427, 1.40442, 1.64347, 2.3437, 3.04815, 12.127", \
            "0.873421, 1.1537, 1.40448, 1.64352, 2.34276, 3.04608, 12.126", \
            "0.874113, 1.15414, 1.40255, 1.6434, 2.34262, 3.04871, 12.1268", \
            "0.874425, 1.15436, 1.40439, 1.64359, 2.34315, 3.04928, 12.1265" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.25353, 2.25353, 3.25353, 4.25353, 7.25353, 10.2535, 47.2535");
          values ( \
            "1.98707, 2.14925, 2.29162, 2.42281, 2.78055, 3.10913, 6.97448", \
            "2.00916, 2.17089, 2.31287, 2.44413, 2.80203, 3.13027, 6.99505", \
            "2.02766, 2.18889, 2.33057, 2.46205, 2.81964, 3.14795, 7.01222", \
            "2.06562, 2.22585, 2.36769, 2.49893, 2.85638, 3.18483, 7.04789", \
            "2.12386, 2.2832, 2.42484, 2.55535, 2.91301, 3.24172, 7.10423", \
            "2.20829, 2.36767, 2.50875, 2.63899, 2.99643, 3.32523, 7.18762", \
            "2.34205, 2.50123, 2.64285, 2.77321, 3.13004, 3.4583, 7.32257" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.25353, 2.25353, 3.25353, 4.25353, 7.25353, 10.2535, 47.2535");
          values ( \
            "1.22867, 1.38584, 1.549, 1.71345, 2.20641, 2.72361, 10.0093", \
            "1.23405, 1.38921, 1.55225, 1.71603, 2.20918, 2.72577, 10.0097", \
            "1.23868, 1.39226, 1.55461, 1.71886, 2.21078, 2.72908, 10.0105", \
            "1.24467, 1.39627, 1.55875, 1.72259, 2.21336, 2.73164, 10.0114", \
            "1.24804, 1.39735, 1.56114, 1.7234, 2.21358, 2.73145, 10.0108", \
            "1.24772, 1.39714, 1.55967, 1.72345, 2.2133, 2.7311, 10.0119", \
            "1.24028, 1.39054, 1.55289, 1.71506, 2.21048, 2.72712, 10.0089" \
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
      max_transition : 0.414975;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.125917, 0.144273, 0.178016, 0.210692, 0.243053, 0.275258", \
            "0.154395, 0.173288, 0.207191, 0.239913, 0.272276, 0.304586", \
            "0.186157, 0.206237, 0.241364, 0.274844, 0.30787, 0.340428", \
            "0.195956, 0.216556, 0.251931, 0.285414, 0.318352, 0.351178", \
            "0.210484, 0.23245, 0.268666, 0.302177, 0.335092, 0.367746", \
            "0.215631, 0.239004, 0.276199, 0.309901, 0.34277, 0.375291", \
            "0.214502, 0.239273, 0.277571, 0.311536, 0.344371, 0.376917", \
            "0.208744, 0.23487, 0.274375, 0.308683, 0.341592, 0.374028", \
            "0.199368, 0.226799, 0.267569, 0.302293, 0.335282, 0.367674", \
            "0.18705, 0.215724, 0.257807, 0.292998, 0.326102, 0.358507", \
            "0.172276, 0.202126, 0.245545, 0.281261, 0.314502, 0.346959", \
            "0.155407, 0.186369, 0.231134, 0.267422, 0.30089, 0.333331", \
            "0.123356, 0.15603, 0.203024, 0.24037, 0.274241, 0.306775" \
          );
        }
        rise_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0582475, 0.0910306, 0.158045, 0.225795, 0.294108, 0.362477", \
            "0.0631441, 0.0946358, 0.160236, 0.227249, 0.294978, 0.363385", \
            "0.0729784, 0.103619, 0.167985, 0.233563, 0.300531, 0.36819", \
            "0.0775069, 0.107544, 0.170815, 0.236519, 0.30285, 0.370226", \
            "0.0884823, 0.117201, 0.178043, 0.241966, 0.308234, 0.375448", \
            "0.0987309, 0.126753, 0.185368, 0.24804, 0.313018, 0.379281", \
            "0.10852, 0.136074, 0.192953, 0.253899, 0.317916, 0.383112", \
            "0.1179, 0.145311, 0.200757, 0.260306, 0.323111, 0.387518", \
            "0.126785, 0.154303, 0.208483, 0.266861, 0.32835, 0.392252", \
            "0.135364, 0.163068, 0.216216, 0.273161, 0.334111, 0.397077", \
            "0.143561, 0.171611, 0.223989, 0.279912, 0.339629, 0.401519", \
            "0.151558, 0.179932, 0.231676, 0.286604, 0.345316, 0.406585", \
            "0.164317, 0.193543, 0.244585, 0.297736, 0.355292, 0.414975" \
          );
        }
        cell_fall (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.404801, 0.43188, 0.472072, 0.504937, 0.534483, 0.562382", \
            "0.45078, 0.477852, 0.518058, 0.550968, 0.580613, 0.608571", \
            "0.557732, 0.584793, 0.625005, 0.657934, 0.687646, 0.715671", \
            "0.613385, 0.640443, 0.68065, 0.713575, 0.743304, 0.771338", \
            "0.754653, 0.781695, 0.821881, 0.8548, 0.884532, 0.912579", \
            "0.897245, 0.924265, 0.964421, 0.997335, 1.02707, 1.05513", \
            "1.04022, 1.06718, 1.10732, 1.1402, 1.16994, 1.198", \
            "1.18247, 1.20948, 1.24965, 1.28256, 1.3123, 1.34035", \
            "1.32193, 1.34974, 1.39039, 1.42342, 1.4532, 1.48125", \
            "1.4569, 1.48608, 1.52835, 1.5619, 1.59184, 1.61998", \
            "1.58849, 1.61875, 1.6625, 1.69712, 1.72764, 1.75602", \
            "1.7172, 1.74847, 1.79355, 1.82895, 1.86009, 1.88902", \
            "1.92627, 1.95911, 2.0064, 2.04308, 2.07498, 2.10442" \
          );
        }
        fall_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.123094, 0.147126, 0.189808, 0.231576, 0.274608, 0.318191", \
            "0.122913, 0.147029, 0.189889, 0.231733, 0.274611, 0.318139", \
            "0.122835, 0.146939, 0.189824, 0.231833, 0.274596, 0.317835", \
            "0.12282, 0.146909, 0.189629, 0.231856, 0.274342, 0.317833", \
            "0.122757, 0.146948, 0.189912, 0.231895, 0.274455, 0.317917", \
            "0.122928, 0.147142, 0.189941, 0.232024, 0.274639, 0.318191", \
            "0.123947, 0.148063, 0.190876, 0.23257, 0.275189, 0.318533", \
            "0.129356, 0.152269, 0.193588, 0.234703, 0.27694, 0.320072", \
            "0.138688, 0.160717, 0.200389, 0.240076, 0.280997, 0.322978", \
            "0.149385, 0.170963, 0.209322, 0.248073, 0.288016, 0.329676", \
            "0.159445, 0.181536, 0.219371, 0.256875, 0.296207, 0.336908", \
            "0.169165, 0.191464, 0.229564, 0.266362, 0.304525, 0.34463", \
            "0.184868, 0.207575, 0.245403, 0.281701, 0.319178, 0.358199" \
          );
        }
      }
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.120461;
      rise_capacitance : 0.120461;
      fall_capacitance : 0.12046;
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
