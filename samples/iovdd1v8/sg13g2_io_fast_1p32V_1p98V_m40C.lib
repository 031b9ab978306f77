/*
 sg13g2_io_fast_1p32V_1p98V_m40C: IHP SG13G2 I/O pad cells, written by tampad
 from its own ngspice runs of the kit's transistor netlist (sg13g2_io.spi).
 Corner max: vdd 1.32 V, iovdd 1.98 V, -40 C.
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
      max_transition : 0.288415;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.089022, 0.100817, 0.122288, 0.14302, 0.163537, 0.183973", \
            "0.100423, 0.112936, 0.135131, 0.156371, 0.177144, 0.197625", \
            "0.102658, 0.116222, 0.138879, 0.160058, 0.180877, 0.201608", \
            "0.0987321, 0.112859, 0.135854, 0.157056, 0.177831, 0.198475", \
            "0.0808077, 0.0963086, 0.120371, 0.141761, 0.162441, 0.183022", \
            "0.0553624, 0.0721199, 0.0974106, 0.119119, 0.139868, 0.160335", \
            "0.0249693, 0.0428389, 0.0694251, 0.0915884, 0.11242, 0.132843", \
            "-0.0090323, 0.00982296, 0.0377039, 0.060412, 0.0813951, 0.101824", \
            "-0.0458141, -0.0260842, 0.0030567, 0.0263841, 0.0475989, 0.068063", \
            "-0.084836, -0.0643273, -0.0339821, -0.0099837, 0.0115079, 0.0320376", \
            "-0.125715, -0.1045, -0.0730161, -0.04832, -0.0264968, -0.00584656", \
            "-0.168166, -0.146313, -0.113756, -0.0883435, -0.0661481, -0.045366", \
            "-0.241843, -0.21906, -0.184832, -0.158241, -0.135355, -0.114224" \
          );
        }
        rise_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0395291, 0.0600011, 0.102485, 0.145948, 0.189563, 0.233827", \
            "0.0451892, 0.0651207, 0.106597, 0.149358, 0.192389, 0.23627", \
            "0.0545317, 0.073175, 0.112621, 0.154542, 0.197033, 0.24067", \
            "0.0588526, 0.077153, 0.115714, 0.156746, 0.19899, 0.241841", \
            "0.0687496, 0.0867222, 0.123317, 0.162692, 0.203772, 0.245962", \
            "0.0777168, 0.0958102, 0.130961, 0.169137, 0.209139, 0.250279", \
            "0.0859823, 0.104315, 0.138698, 0.175545, 0.214487, 0.254781", \
            "0.0936513, 0.112461, 0.146259, 0.182035, 0.220117, 0.259762", \
            "0.100932, 0.120137, 0.153752, 0.188589, 0.225706, 0.264354", \
            "0.107862, 0.127444, 0.16098, 0.195158, 0.231278, 0.269722", \
            "0.114493, 0.134439, 0.168168, 0.201619, 0.237174, 0.274838", \
            "0.120869, 0.141152, 0.175135, 0.208026, 0.242955, 0.280053", \
            "0.131061, 0.151782, 0.186402, 0.218586, 0.252735, 0.288415" \
          );
        }
        cell_fall (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.269367, 0.286862, 0.313538, 0.335568, 0.355561, 0.374419", \
            "0.319428, 0.336907, 0.363585, 0.385634, 0.405653, 0.424579", \
            "0.427869, 0.445329, 0.47197, 0.494022, 0.514047, 0.532988", \
            "0.48324, 0.500689, 0.527318, 0.549366, 0.569387, 0.588341", \
            "0.622498, 0.639864, 0.666422, 0.688446, 0.708456, 0.727406", \
            "0.759351, 0.777089, 0.803934, 0.826024, 0.846052, 0.864984", \
            "0.888942, 0.907826, 0.936289, 0.959186, 0.979536, 0.998604", \
            "1.01318, 1.03292, 1.06265, 1.08639, 1.10741, 1.127", \
            "1.13324, 1.15375, 1.18468, 1.20921, 1.2307, 1.25058", \
            "1.24993, 1.27113, 1.3032, 1.32849, 1.35046, 1.37065", \
            "1.36381, 1.38563, 1.41876, 1.44482, 1.46731, 1.48782", \
            "1.47529, 1.49769, 1.53182, 1.55861, 1.58162, 1.60246", \
            "1.65663, 1.67988, 1.71553, 1.74356, 1.76742, 1.78885" \
          );
        }
        fall_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.079224, 0.0964352, 0.127309, 0.157645, 0.18836, 0.219442", \
            "0.0790716, 0.0962727, 0.127265, 0.157506, 0.188015, 0.219192", \
            "0.0789411, 0.0961464, 0.127183, 0.157497, 0.188134, 0.219415", \
            "0.0789389, 0.0962004, 0.127193, 0.157576, 0.188148, 0.219171", \
            "0.080125, 0.0973131, 0.128127, 0.158303, 0.188627, 0.219742", \
            "0.0888562, 0.104824, 0.134018, 0.162979, 0.192343, 0.222755", \
            "0.0998852, 0.115811, 0.144042, 0.171855, 0.200416, 0.230093", \
            "0.110001, 0.126036, 0.154335, 0.18165, 0.209341, 0.238281", \
            "0.119736, 0.135818, 0.163987, 0.190934, 0.218515, 0.246757", \
            "0.129064, 0.145204, 0.173419, 0.199911, 0.226863, 0.254455", \
            "0.138074, 0.15426, 0.182499, 0.208824, 0.23519, 0.262528", \
            "0.146816, 0.163059, 0.191525, 0.217466, 0.243396, 0.270131", \
            "0.160798, 0.177148, 0.205868, 0.231682, 0.257076, 0.28298" \
          );
        }
      }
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
      max_transition : 2.5;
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
      max_capacitance : 19.4051;
      max_transition : 3.5;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.24214, 2.24214, 3.24214, 4.24214, 7.24214, 10.2421, 47.2421");
          values ( \
            "1.95063, 2.13768, 2.2835, 2.4094, 2.73254, 3.02045, 6.24208", \
            "1.96103, 2.14814, 2.29371, 2.41975, 2.74287, 3.03079, 6.2524", \
            "1.96698, 2.15402, 2.29986, 2.42585, 2.74922, 3.03699, 6.25898", \
            "1.97642, 2.16331, 2.30902, 2.43488, 2.75821, 3.04592, 6.26748", \
            "1.98785, 2.17467, 2.32015, 2.44603, 2.7692, 3.05703, 6.27851", \
            "2.00193, 2.189, 2.33427, 2.45999, 2.78287, 3.07034, 6.2919", \
            "2.01245, 2.19906, 2.34517, 2.47085, 2.79379, 3.08055, 6.30379" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.24214, 2.24214, 3.24214, 4.24214, 7.24214, 10.2421, 47.2421");
          values ( \
            "0.585278, 0.772647, 0.937433, 1.09405, 1.55482, 2.01798, 8.00134", \
            "0.585276, 0.773167, 0.937602, 1.09442, 1.55433, 2.01661, 8.00124", \
            "0.586578, 0.772638, 0.937182, 1.09419, 1.55521, 2.0181, 8.0018", \
            "0.585896, 0.772324, 0.938161, 1.09409, 1.55576, 2.01718, 8.00106", \
            "0.585686, 0.773172, 0.937746, 1.09414, 1.55531, 2.01799, 8.0013", \
            "0.585358, 0.773253, 0.938043, 1.09437, 1.55547, 2.01817, 8.00069", \
            "0.585813, 0.772264, 0.937603, 1.09457, 1.55469, 2.01798, 8.00073" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.24212, 2.24212, 3.24212, 4.24212, 7.24212, 10.2421, 47.2421");
          values ( \
            "1.27897, 1.38192, 1.47291, 1.55684, 1.78518, 1.99344, 4.34805", \
            "1.29828, 1.40078, 1.49147, 1.57541, 1.80363, 2.01186, 4.36598", \
            "1.31346, 1.41579, 1.50662, 1.59028, 1.81859, 2.02677, 4.38051", \
            "1.3419, 1.44402, 1.53443, 1.61829, 1.84651, 2.05465, 4.40782", \
            "1.38382, 1.48537, 1.57557, 1.65952, 1.8877, 2.09618, 4.4489", \
            "1.45072, 1.55233, 1.64289, 1.72647, 1.95446, 2.16261, 4.51639", \
            "1.55868, 1.66019, 1.75068, 1.83442, 2.06266, 2.27045, 4.62651" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1.24212, 2.24212, 3.24212, 4.24212, 7.24212, 10.2421, 47.2421");
          values ( \
            "0.875102, 0.959419, 1.05638, 1.15604, 1.45064, 1.7541, 6.11774", \
            "0.880348, 0.963516, 1.05962, 1.15873, 1.45513, 1.75763, 6.11839", \
            "0.883394, 0.966054, 1.06201, 1.16138, 1.45706, 1.75921, 6.11889", \
            "0.88689, 0.966995, 1.0638, 1.16197, 1.45843, 1.76007, 6.11972", \
            "0.887411, 0.967101, 1.06455, 1.16225, 1.4567, 1.75958, 6.12008", \
            "0.883283, 0.964177, 1.06099, 1.15921, 1.45533, 1.75817, 6.11834", \
            "0.872758, 0.954337, 1.05258, 1.15107, 1.44658, 1.75196, 6.11733" \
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
      max_transition : 0.288415;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.089022, 0.100817, 0.122296, 0.14302, 0.163536, 0.183926", \
            "0.100423, 0.112936, 0.135131, 0.156371, 0.177144, 0.197625", \
            "0.102658, 0.116222, 0.138874, 0.160058, 0.180877, 0.201608", \
            "0.0987321, 0.112859, 0.135862, 0.157056, 0.177831, 0.198475", \
            "0.0808077, 0.0963086, 0.120371, 0.141761, 0.162441, 0.183022", \
            "0.0553624, 0.0721199, 0.0974099, 0.119119, 0.139868, 0.160335", \
            "0.0249694, 0.0428389, 0.0694259, 0.0915884, 0.11242, 0.132843", \
            "-0.0090323, 0.009823, 0.0377101, 0.060412, 0.0813951, 0.101824", \
            "-0.0458141, -0.0260841, 0.00305628, 0.0263841, 0.0475989, 0.068063", \
            "-0.084836, -0.0643272, -0.0339803, -0.0099837, 0.0115079, 0.0320376", \
            "-0.125715, -0.1045, -0.0730129, -0.04832, -0.0264968, -0.00584656", \
            "-0.168166, -0.146313, -0.113751, -0.0883435, -0.0661481, -0.045366", \
            "-0.241843, -0.21906, -0.184834, -0.158241, -0.135355, -0.114224" \
          );
        }
        rise_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0395291, 0.0600011, 0.102502, 0.145948, 0.189562, 0.233736", \
            "0.0451892, 0.0651207, 0.106651, 0.149358, 0.192389, 0.23627", \
            "0.0545317, 0.073175, 0.112702, 0.154542, 0.197033, 0.24067", \
            "0.0588526, 0.077153, 0.115708, 0.156746, 0.19899, 0.241841", \
            "0.0687496, 0.0867222, 0.123405, 0.162692, 0.203772, 0.245962", \
            "0.0777168, 0.0958102, 0.131091, 0.169137, 0.209139, 0.250279", \
            "0.0859822, 0.104315, 0.138689, 0.175545, 0.214487, 0.254781", \
            "0.0936513, 0.112461, 0.14629, 0.182035, 0.220117, 0.259762", \
            "0.100932, 0.120137, 0.153712, 0.188589, 0.225706, 0.264354", \
            "0.107862, 0.127444, 0.161088, 0.195158, 0.231278, 0.269722", \
            "0.114493, 0.134439, 0.168235, 0.201619, 0.237174, 0.274838", \
            "0.120869, 0.141152, 0.175112, 0.208026, 0.242955, 0.280053", \
            "0.131061, 0.151782, 0.186474, 0.218586, 0.252735, 0.288415" \
          );
        }
        cell_fall (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.269367, 0.286862, 0.313534, 0.335567, 0.355561, 0.37441", \
            "0.319428, 0.336907, 0.363578, 0.385634, 0.405653, 0.424579", \
            "0.427869, 0.445329, 0.471974, 0.494022, 0.514047, 0.532988", \
            "0.48324, 0.500689, 0.527316, 0.549366, 0.569387, 0.588341", \
            "0.622498, 0.639864, 0.666421, 0.688446, 0.708456, 0.727406", \
            "0.759351, 0.777089, 0.803927, 0.826024, 0.846052, 0.864984", \
            "0.888942, 0.907826, 0.936284, 0.959186, 0.979536, 0.998604", \
            "1.01318, 1.03292, 1.06264, 1.08639, 1.10741, 1.127", \
            "1.13324, 1.15375, 1.18469, 1.20921, 1.2307, 1.25058", \
            "1.24993, 1.27113, 1.3032, 1.32849, 1.35046, 1.37065", \
            "1.36381, 1.38563, 1.41877, 1.44482, 1.46731, 1.48782", \
            "1.47529, 1.49769, 1.53182, 1.55861, 1.58162, 1.60246", \
            "1.65663, 1.67988, 1.71552, 1.74354, 1.76742, 1.78885" \
          );
        }
        fall_transition (delay_template_13x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.079224, 0.0964352, 0.127349, 0.157645, 0.18836, 0.219438", \
            "0.0790716, 0.0962727, 0.127159, 0.157506, 0.188015, 0.219192", \
            "0.0789411, 0.0961464, 0.127208, 0.157497, 0.188134, 0.219415", \
            "0.0789389, 0.0962004, 0.127283, 0.157576, 0.188148, 0.219171", \
            "0.080125, 0.0973131, 0.128052, 0.158303, 0.188627, 0.219742", \
            "0.0888562, 0.104824, 0.133991, 0.162979, 0.192343, 0.222755", \
            "0.0998852, 0.115811, 0.144028, 0.171855, 0.200416, 0.230093", \
            "0.110001, 0.126036, 0.154352, 0.18165, 0.209341, 0.238281", \
            "0.119736, 0.135818, 0.164008, 0.19094, 0.218515, 0.246757", \
            "0.129064, 0.145205, 0.173463, 0.199911, 0.226863, 0.254455", \
            "0.138074, 0.15426, 0.182584, 0.208824, 0.23519, 0.262528", \
            "0.146816, 0.163059, 0.191501, 0.217466, 0.243396, 0.270131", \
            "0.160798, 0.177148, 0.20587, 0.23163, 0.257076, 0.28298" \
          );
        }
      }
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.11565;
      rise_capacitance : 0.11565;
      fall_capacitance : 0.11565;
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
