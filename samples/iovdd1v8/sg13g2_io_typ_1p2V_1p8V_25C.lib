/*
 sg13g2_io_typ_1p2V_1p8V_25C: IHP SG13G2 I/O pad cells, written by tampad
 from its own ngspice runs of the kit's transistor netlist (sg13g2_io.spi).
 Corner typ: vdd 1.2 V, iovdd 1.8 V, 25 C.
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
      max_capacitance : 47;
      max_transition : 12.0638;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "2.95566, 3.26208, 3.49179, 3.68812, 4.18783, 4.63136, 9.58522", \
            "2.97109, 3.27742, 3.5072, 3.7038, 4.20322, 4.64676, 9.6006", \
            "2.98195, 3.28826, 3.51835, 3.71476, 4.21451, 4.65797, 9.61195", \
            "3.00014, 3.30563, 3.5365, 3.73231, 4.23218, 4.67577, 9.62983", \
            "3.02299, 3.32888, 3.55841, 3.75447, 4.25343, 4.6985, 9.65242", \
            "3.04816, 3.35361, 3.58296, 3.77907, 4.27872, 4.72302, 9.67573", \
            "3.07643, 3.38207, 3.61207, 3.80839, 4.30638, 4.74953, 9.70234" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "0.792497, 1.08642, 1.34185, 1.5836, 2.28442, 2.98662, 12.0635", \
            "0.791655, 1.08723, 1.34185, 1.58293, 2.28438, 2.98619, 12.0638", \
            "0.79209, 1.0865, 1.34262, 1.58287, 2.28385, 2.98954, 12.0635", \
            "0.791805, 1.08774, 1.34258, 1.58244, 2.28526, 2.98964, 12.0636", \
            "0.792409, 1.08663, 1.34255, 1.58269, 2.2848, 2.98737, 12.0637", \
            "0.791944, 1.08646, 1.34265, 1.5825, 2.28439, 2.98791, 12.0629", \
            "0.791974, 1.08576, 1.34251, 1.58271, 2.2854, 2.98968, 12.063" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.94198, 2.11101, 2.25655, 2.39043, 2.7517, 3.08199, 6.94733", \
            "1.964, 2.13274, 2.27849, 2.41157, 2.77298, 3.10313, 6.96867", \
            "1.98261, 2.15074, 2.296, 2.42927, 2.79051, 3.12082, 6.98529", \
            "2.02032, 2.18817, 2.33328, 2.46629, 2.82754, 3.1577, 7.02103", \
            "2.07871, 2.24528, 2.39018, 2.52298, 2.8842, 3.21456, 7.07757", \
            "2.16311, 2.32958, 2.47395, 2.60663, 2.96758, 3.29821, 7.16078", \
            "2.29681, 2.46301, 2.60826, 2.74099, 3.10123, 3.43126, 7.29576" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.19978, 1.34417, 1.50807, 1.6733, 2.165, 2.68025, 9.95796", \
            "1.20461, 1.34892, 1.51189, 1.67433, 2.16712, 2.6833, 9.95759", \
            "1.20915, 1.35189, 1.51481, 1.67826, 2.16967, 2.68595, 9.95833", \
            "1.21528, 1.35641, 1.51909, 1.68161, 2.17231, 2.68846, 9.95905", \
            "1.21947, 1.35846, 1.51847, 1.68047, 2.17123, 2.68664, 9.95993", \
            "1.21892, 1.35711, 1.51943, 1.68306, 2.17361, 2.68835, 9.95915", \
            "1.21123, 1.35014, 1.51296, 1.67583, 2.16589, 2.68156, 9.95863" \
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
      capacitance : 0.120461;
      rise_capacitance : 0.120461;
      fall_capacitance : 0.12046;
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
