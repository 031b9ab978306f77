/*
 sg13g2_io_fast_1p32V_1p98V_m40C: IHP SG13G2 I/O pad cells, written by tampad
 from its own ngspice runs of the kit's transistor netlist (sg13g2_io.spi).
 Corner max: vdd 1.32 V, iovdd 1.98 V, -40 C.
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

library (sg13g2_io_fast_1p32V_1p98V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (sg13g2_io_fast_1p32V_1p98V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_fast_1p32V_1p98V_m40C;
  voltage_map (vdd, 1.32);
  voltage_map (iovdd, 1.98);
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
      capacitance : 0.0411802;
      rise_capacitance : 0.0411699;
      fall_capacitance : 0.0411906;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 58.5984;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.71311, 2.36458, 3.01146, 3.6572, 5.59178, 7.52588, 31.3719", \
            "1.73103, 2.38353, 3.03025, 3.6762, 5.61082, 7.5449, 31.391", \
            "1.75008, 2.40201, 3.04868, 3.69463, 5.62922, 7.56333, 31.4094", \
            "1.79024, 2.43739, 3.08418, 3.72997, 5.66475, 7.59862, 31.4448", \
            "1.86061, 2.50875, 3.15546, 3.80497, 5.73958, 7.67374, 31.5198", \
            "1.98361, 2.63833, 3.28579, 3.92447, 5.85916, 7.79319, 31.6392", \
            "2.21244, 2.86221, 3.51814, 4.14767, 6.08261, 8.01651, 31.8626" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.4287, 2.66809, 3.90903, 5.15319, 8.87833, 12.6077, 58.5982", \
            "1.42868, 2.6678, 3.9098, 5.15317, 8.8788, 12.6076, 58.5982", \
            "1.42894, 2.6673, 3.90981, 5.15319, 8.87863, 12.6076, 58.5983", \
            "1.429, 2.66797, 3.90988, 5.15214, 8.87882, 12.6075, 58.5981", \
            "1.42888, 2.66724, 3.90959, 5.15305, 8.87875, 12.6076, 58.5982", \
            "1.42889, 2.66761, 3.90954, 5.15274, 8.87912, 12.6075, 58.5982", \
            "1.42847, 2.6681, 3.90898, 5.15129, 8.8797, 12.6066, 58.5984" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "0.877191, 1.37398, 1.8702, 2.36616, 3.85394, 5.34172, 23.6941", \
            "0.891613, 1.38875, 1.88469, 2.38092, 3.86846, 5.35642, 23.7087", \
            "0.898708, 1.39547, 1.89132, 2.38765, 3.87558, 5.3633, 23.7157", \
            "0.908352, 1.40534, 1.90172, 2.39762, 3.88544, 5.37311, 23.7255", \
            "0.923533, 1.42067, 1.91706, 2.41296, 3.90068, 5.38853, 23.7408", \
            "0.949423, 1.44638, 1.9424, 2.43886, 3.92651, 5.41434, 23.7667", \
            "0.987618, 1.4846, 1.98091, 2.47667, 3.96472, 5.45256, 23.8047" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.08028, 2.01415, 2.9541, 3.89397, 6.71766, 9.54043, 44.3665", \
            "1.08006, 2.0146, 2.95515, 3.89555, 6.71755, 9.54037, 44.3665", \
            "1.07958, 2.01429, 2.95411, 3.89516, 6.71751, 9.54061, 44.3665", \
            "1.08028, 2.01371, 2.95287, 3.89729, 6.71772, 9.54076, 44.3665", \
            "1.08062, 2.01286, 2.95358, 3.8936, 6.71804, 9.53919, 44.3663", \
            "1.0806, 2.01486, 2.95546, 3.8973, 6.71641, 9.5406, 44.3666", \
            "1.07923, 2.01407, 2.95525, 3.89666, 6.71691, 9.54073, 44.3667" \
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
      capacitance : 0.0412181;
      rise_capacitance : 0.0412375;
      fall_capacitance : 0.0411987;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 14.744;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "1.65191, 2.0376, 2.70223, 3.02752, 3.51303, 3.99753, 9.15693", \
            "1.67016, 2.05693, 2.72107, 3.04672, 3.53232, 4.01688, 9.17569", \
            "1.69025, 2.07548, 2.7396, 3.06504, 3.55039, 4.03528, 9.19449", \
            "1.7276, 2.11061, 2.77525, 3.10015, 3.58557, 4.07065, 9.22968", \
            "1.79659, 2.18404, 2.84019, 3.16824, 3.65867, 4.14589, 9.30478", \
            "1.9202, 2.30347, 2.96882, 3.29478, 3.78046, 4.26554, 9.42408", \
            "2.15104, 2.53677, 3.202, 3.52657, 4.00351, 4.48861, 9.64764" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "0.579329, 1.15865, 2.3543, 2.96225, 3.88609, 4.80985, 14.743", \
            "0.580209, 1.15741, 2.35395, 2.96234, 3.88636, 4.81027, 14.744", \
            "0.579109, 1.15929, 2.35433, 2.96337, 3.88484, 4.8101, 14.7439", \
            "0.57984, 1.15879, 2.35426, 2.96249, 3.88592, 4.81139, 14.744", \
            "0.579504, 1.15932, 2.35398, 2.9622, 3.88602, 4.81137, 14.744", \
            "0.580215, 1.1583, 2.35398, 2.96267, 3.88644, 4.8121, 14.744", \
            "0.580159, 1.15885, 2.35367, 2.96308, 3.88603, 4.81078, 14.7436" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "0.885028, 1.15939, 1.6368, 1.87396, 2.23456, 2.59859, 6.53309", \
            "0.899361, 1.17357, 1.65109, 1.8882, 2.24929, 2.61267, 6.54771", \
            "0.906003, 1.18062, 1.65814, 1.89541, 2.25587, 2.61933, 6.55429", \
            "0.915836, 1.19006, 1.66761, 1.90495, 2.26594, 2.62946, 6.56423", \
            "0.931519, 1.20551, 1.6831, 1.92041, 2.28171, 2.64488, 6.58009", \
            "0.957145, 1.23077, 1.70822, 1.94646, 2.30646, 2.66945, 6.6043", \
            "0.99446, 1.26861, 1.74529, 1.98418, 2.34439, 2.70757, 6.6427" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 7, 9, 12, 15, 47");
          values ( \
            "0.621067, 0.997664, 1.85131, 2.29778, 2.97795, 3.66864, 11.1602", \
            "0.621012, 0.997564, 1.85114, 2.29786, 2.98012, 3.6714, 11.1601", \
            "0.620814, 0.998192, 1.8512, 2.298, 2.98203, 3.67058, 11.1605", \
            "0.621012, 0.998868, 1.85076, 2.29788, 2.98205, 3.67143, 11.1613", \
            "0.620965, 0.997673, 1.85088, 2.2993, 2.98163, 3.672, 11.1603", \
            "0.620771, 0.998875, 1.85068, 2.29935, 2.97847, 3.67312, 11.1602", \
            "0.621357, 0.997839, 1.85204, 2.29823, 2.98134, 3.67125, 11.1613" \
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
      capacitance : 0.0412113;
      rise_capacitance : 0.0412384;
      fall_capacitance : 0.0411843;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 47;
      max_transition : 7.9987;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "2.10168, 2.59612, 3.34911, 3.70212, 4.22464, 4.74329, 6.20762", \
            "2.11884, 2.61562, 3.3682, 3.72136, 4.24397, 4.76234, 6.22678", \
            "2.13782, 2.63282, 3.38668, 3.73958, 4.2619, 4.78085, 6.24547", \
            "2.17574, 2.6701, 3.42229, 3.77494, 4.29725, 4.81593, 6.28037", \
            "2.2451, 2.74037, 3.49375, 3.84192, 4.37131, 4.89131, 6.3557", \
            "2.37361, 2.86249, 3.6165, 3.97514, 4.4953, 5.01079, 6.47531", \
            "2.60083, 3.09387, 3.84596, 4.20062, 4.71457, 5.23416, 6.69864" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "0.770204, 1.40021, 2.64238, 3.27749, 4.24037, 5.21418, 7.99824", \
            "0.770516, 1.40015, 2.63833, 3.27806, 4.24099, 5.21276, 7.99749", \
            "0.769791, 1.39779, 2.63865, 3.27671, 4.24278, 5.21452, 7.99857", \
            "0.770575, 1.39963, 2.63845, 3.27823, 4.24276, 5.21405, 7.99848", \
            "0.769946, 1.4002, 2.6395, 3.27719, 4.24283, 5.21436, 7.9987", \
            "0.769784, 1.40011, 2.64141, 3.27832, 4.24112, 5.21451, 7.99824", \
            "0.770601, 1.3997, 2.64114, 3.27565, 4.24232, 5.21527, 7.99776" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "1.33096, 1.66128, 2.20416, 2.45636, 2.83067, 3.20713, 4.29319", \
            "1.34584, 1.67546, 2.21866, 2.47071, 2.8449, 3.22138, 4.30781", \
            "1.35236, 1.68215, 2.22519, 2.47732, 2.85212, 3.22852, 4.31434", \
            "1.36255, 1.69218, 2.23496, 2.4874, 2.86138, 3.23824, 4.32399", \
            "1.37757, 1.70748, 2.25055, 2.50265, 2.87686, 3.25355, 4.33968", \
            "1.40375, 1.73241, 2.27521, 2.52737, 2.90096, 3.27797, 4.36373", \
            "1.44124, 1.76999, 2.3142, 2.56636, 2.94054, 3.31686, 4.40285" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30, 47");
          values ( \
            "0.975214, 1.36683, 2.19609, 2.64826, 3.3478, 4.06012, 6.1196", \
            "0.976724, 1.36678, 2.19802, 2.64998, 3.34813, 4.05869, 6.11858", \
            "0.976512, 1.36635, 2.19781, 2.64795, 3.34637, 4.05987, 6.11895", \
            "0.97685, 1.36675, 2.19803, 2.64807, 3.34757, 4.06002, 6.11993", \
            "0.976814, 1.36692, 2.19564, 2.64923, 3.34761, 4.05993, 6.11829", \
            "0.977982, 1.36682, 2.1967, 2.6495, 3.34849, 4.06033, 6.11966", \
            "0.977632, 1.36677, 2.19475, 2.65089, 3.34704, 4.06061, 6.11897" \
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
      capacitance : 0.0350744;
      rise_capacitance : 0.0351973;
      fall_capacitance : 0.0349514;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0284353;
      rise_capacitance : 0.0280365;
      fall_capacitance : 0.0288341;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.242129;
      rise_capacitance : 0.24214;
      fall_capacitance : 0.242118;
      max_capacitance : 47;
      max_transition : 7.96206;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.8928, 2.09759, 2.25046, 2.38015, 2.7083, 2.99796, 6.22112", \
            "1.9032, 2.10806, 2.26072, 2.3905, 2.71861, 3.00831, 6.23146", \
            "1.90904, 2.11386, 2.26677, 2.39668, 2.72498, 3.0145, 6.23815", \
            "1.91872, 2.12323, 2.27601, 2.40576, 2.73392, 3.02337, 6.24652", \
            "1.92986, 2.13458, 2.28726, 2.41691, 2.74494, 3.03454, 6.2577", \
            "1.94412, 2.14891, 2.30129, 2.4307, 2.75862, 3.04785, 6.27105", \
            "1.95444, 2.15896, 2.31218, 2.44164, 2.76955, 3.05805, 6.28294" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "0.533667, 0.731334, 0.899346, 1.058, 1.51839, 1.98133, 7.9605", \
            "0.533124, 0.731139, 0.898828, 1.05747, 1.51769, 1.98087, 7.96101", \
            "0.533998, 0.731308, 0.899368, 1.05776, 1.51867, 1.98125, 7.96206", \
            "0.53358, 0.731079, 0.899687, 1.05694, 1.51889, 1.98018, 7.96023", \
            "0.533463, 0.731101, 0.899362, 1.05692, 1.51774, 1.98125, 7.96127", \
            "0.532723, 0.730696, 0.899635, 1.05796, 1.51864, 1.98077, 7.962", \
            "0.533168, 0.731325, 0.899369, 1.05777, 1.51713, 1.98118, 7.96201" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "1.25153, 1.35873, 1.45162, 1.53705, 1.76757, 1.97684, 4.33265", \
            "1.27095, 1.37752, 1.47025, 1.55566, 1.7861, 1.99559, 4.3504", \
            "1.28609, 1.39256, 1.48524, 1.57063, 1.80103, 2.01056, 4.36474", \
            "1.31447, 1.4207, 1.51337, 1.59828, 1.82903, 2.03828, 4.39211", \
            "1.35635, 1.46212, 1.55449, 1.63957, 1.87027, 2.0797, 4.43328", \
            "1.42328, 1.52917, 1.62179, 1.70665, 1.9369, 2.14609, 4.50058", \
            "1.53101, 1.63674, 1.72966, 1.81475, 2.04501, 2.25415, 4.61102" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 47");
          values ( \
            "0.862143, 0.936829, 1.0331, 1.13166, 1.42785, 1.73026, 6.08795", \
            "0.867974, 0.941137, 1.03678, 1.13556, 1.43105, 1.73183, 6.08865", \
            "0.871469, 0.943687, 1.03913, 1.13693, 1.43268, 1.73347, 6.08953", \
            "0.874459, 0.945305, 1.03973, 1.13757, 1.43422, 1.73553, 6.08949", \
            "0.875103, 0.945763, 1.04001, 1.13885, 1.4333, 1.73523, 6.09022", \
            "0.870748, 0.94148, 1.03661, 1.13522, 1.43091, 1.73281, 6.08927", \
            "0.86025, 0.932779, 1.02831, 1.12786, 1.42383, 1.72617, 6.08759" \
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
      capacitance : 0.11565;
      rise_capacitance : 0.11565;
      fall_capacitance : 0.11565;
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
