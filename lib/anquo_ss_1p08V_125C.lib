/* anquo_ss_1p08V_125C, written by python3 -m anquo.characterise from the netlists of signoff extract; do not edit */
library (anquo_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_operating_conditions : anquo_ss_1p08V_125C;
  operating_conditions (anquo_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.51636, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.51636, 2.5074" \
    );
  }
  lu_table_template (pulse_width_3) {
    variable_1 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.51636, 2.5074" \
    );
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.0234, 0.0648, 0.18, 0.3" \
    );
  }
  power_lut_template (passive_power_5) {
    variable_1 : input_transition_time;
    index_1 ( \
      "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
    );
  }
  cell (ANQ_GDFF_1) {
    area : 76.2048;
    cell_leakage_power : 49789.9788;
    leakage_power () {
      value : 2050.61;
      when : "!CLK&!D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 1416.89;
      when : "!CLK&!D&!SLEEP&Q";
    }
    leakage_power () {
      value : 11145.3;
      when : "!CLK&!D&SLEEP&!Q";
    }
    leakage_power () {
      value : 2211.96;
      when : "!CLK&!D&SLEEP&Q";
    }
    leakage_power () {
      value : 3162.65;
      when : "!CLK&D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 600871.0;
      when : "!CLK&D&!SLEEP&Q";
    }
    leakage_power () {
      value : 48173.9;
      when : "!CLK&D&SLEEP&!Q";
    }
    leakage_power () {
      value : 1617.89;
      when : "!CLK&D&SLEEP&Q";
    }
    leakage_power () {
      value : 11272.9;
      when : "CLK&!D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 2339.82;
      when : "CLK&!D&!SLEEP&Q";
    }
    leakage_power () {
      value : 10940.5;
      when : "CLK&!D&SLEEP&!Q";
    }
    leakage_power () {
      value : 2006.98;
      when : "CLK&!D&SLEEP&Q";
    }
    leakage_power () {
      value : 48301.7;
      when : "CLK&D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 1745.75;
      when : "CLK&D&!SLEEP&Q";
    }
    leakage_power () {
      value : 47968.9;
      when : "CLK&D&SLEEP&!Q";
    }
    leakage_power () {
      value : 1412.91;
      when : "CLK&D&SLEEP&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK & !SLEEP";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002431;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.533586, 0.696357, 1.481919" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.255083, 0.626344, 1.193348" \
          );
        }
      }
      internal_power () {
        when : "SLEEP";
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "-0.000824, -0.000919, -0.000965, -0.001048, -0.001092" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.005589, 0.005682, 0.005790, 0.005911, 0.005967" \
          );
        }
      }
      internal_power () {
        when : "!SLEEP";
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.008435, 0.008335, 0.008320, 0.008956, 0.010145" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.012578, 0.012536, 0.012482, 0.012968, 0.014058" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001618;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.045169, -0.114061, -0.345804", \
            "0.251729, 0.092089, -0.145931", \
            "0.745665, 0.551558, 0.285355" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.301582, 0.196176, 0.128148", \
            "0.524904, 0.433269, 0.349703", \
            "1.131798, 1.053462, 1.190723" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.135863, 0.301477, 0.491883", \
            "0.101965, 0.234659, 0.401573", \
            "0.186305, 0.206671, 0.191585" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.164622, 0.335194, 0.635679", \
            "0.061458, 0.220691, 0.525887", \
            "0.141049, 0.251173, 0.554390" \
          );
        }
      }
      internal_power () {
        when : "SLEEP | CLK";
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.005703, 0.005658, 0.005622, 0.005877, 0.006425" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.007728, 0.007665, 0.007631, 0.007963, 0.008580" \
          );
        }
      }
      internal_power () {
        when : "!SLEEP & !CLK";
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.000676, 0.000599, 0.000585, 0.000827, 0.001267" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002250, 0.002160, 0.002155, 0.002384, 0.002799" \
          );
        }
      }
    }
    pin (SLEEP) {
      direction : "input";
      clock : true;
      capacitance : 0.004893;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "-0.179397, -0.360746, -0.652643", \
            "-0.288927, -0.453065, -0.705554", \
            "-0.412170, -0.564257, -0.836041" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.282020, 0.399754, 0.695579", \
            "0.541651, 0.708046, 0.931382", \
            "2.151047, 2.285680, 2.397871" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "-0.149652, -0.246888, -0.433081", \
            "-0.328048, -0.378354, -0.494806", \
            "-0.535543, -0.589004, -0.679001" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "-0.000326, -0.000406, -0.000489, -0.000349, 0.000014" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.005374, 0.005257, 0.005266, 0.005500, 0.005890" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.367222, 0.466001, 0.633483, 1.098360, 1.582460", \
            "0.400577, 0.499347, 0.666826, 1.131700, 1.615800", \
            "0.490556, 0.589540, 0.757110, 1.221970, 1.706070", \
            "0.703110, 0.802050, 0.970440, 1.437910, 1.921910", \
            "0.847170, 0.946100, 1.114310, 1.584590, 2.074870" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.028163, 0.150475, 0.388187, 1.053700, 1.747030", \
            "0.028157, 0.150476, 0.388201, 1.053710, 1.747030", \
            "0.028161, 0.150588, 0.388119, 1.053640, 1.747000", \
            "0.028150, 0.150540, 0.388290, 1.053850, 1.746650", \
            "0.028160, 0.150560, 0.388400, 1.054040, 1.747410" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.300953, 0.394663, 0.547576, 0.970260, 1.409910", \
            "0.334884, 0.428469, 0.581176, 1.003740, 1.443430", \
            "0.426164, 0.519586, 0.672070, 1.094470, 1.534210", \
            "0.639740, 0.733160, 0.885940, 1.310050, 1.749760", \
            "0.786660, 0.880310, 1.032940, 1.456640, 1.897930" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.026605, 0.130503, 0.332684, 0.899720, 1.490480", \
            "0.026653, 0.130508, 0.332686, 0.899730, 1.490480", \
            "0.026697, 0.130637, 0.332710, 0.899690, 1.490460", \
            "0.027110, 0.130670, 0.332770, 0.900030, 1.490460", \
            "0.027960, 0.130760, 0.332960, 0.900230, 1.490980" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.357518, 0.456276, 0.623754, 1.088630, 1.572730", \
            "0.387394, 0.486157, 0.653634, 1.118510, 1.602610", \
            "0.480280, 0.579240, 0.746806, 1.211670, 1.695770", \
            "0.702440, 0.801360, 0.969700, 1.436950, 1.920950", \
            "0.847050, 0.945940, 1.114110, 1.583820, 2.074230" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.028158, 0.150478, 0.388188, 1.053710, 1.747030", \
            "0.028170, 0.150478, 0.388195, 1.053710, 1.747020", \
            "0.028172, 0.150557, 0.388085, 1.053650, 1.747000", \
            "0.028160, 0.150510, 0.388270, 1.053870, 1.746660", \
            "0.028150, 0.150560, 0.388390, 1.054020, 1.747460" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.291067, 0.384885, 0.537817, 0.960510, 1.400160", \
            "0.321561, 0.415211, 0.567938, 0.990510, 1.430200", \
            "0.416101, 0.509500, 0.661980, 1.084390, 1.524130", \
            "0.641730, 0.735160, 0.887890, 1.311810, 1.751530", \
            "0.792540, 0.886340, 1.038940, 1.462440, 1.902630" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.026618, 0.130498, 0.332676, 0.899720, 1.490480", \
            "0.026608, 0.130501, 0.332685, 0.899720, 1.490480", \
            "0.026603, 0.130609, 0.332730, 0.899690, 1.490450", \
            "0.027310, 0.130710, 0.332780, 0.900070, 1.490430", \
            "0.028490, 0.130780, 0.332900, 0.900340, 1.490830" \
          );
        }
      }
    }
  }
  cell (ANQ_TGFF_1) {
    area : 58.0608;
    cell_leakage_power : 1929.4375;
    leakage_power () {
      value : 1772.49;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1525.39;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 2104.44;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1496.58;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 2072.84;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 2204.26;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 2464.08;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1795.42;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002674;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.347917, 0.519603, 1.144907" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.242458, 0.501813, 0.920002" \
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.007460, 0.007265, 0.007180, 0.007801, 0.008999" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.011820, 0.011675, 0.011573, 0.012133, 0.013296" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001769;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.126653, -0.033325, -0.226942", \
            "0.320887, 0.159518, 0.311666", \
            "0.713083, 0.550172, 0.354679" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.269437, 0.186458, 0.152817", \
            "0.481104, 0.416556, 0.358348", \
            "1.101989, 0.929373, 0.910655" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.143796, 0.303460, 0.526592", \
            "0.009079, 0.148757, -0.182279", \
            "-0.299446, -0.428427, -0.556653" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.084294, 0.240983, 0.458165", \
            "0.025840, 0.159233, 0.376431", \
            "0.199128, 0.240613, 0.482734" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.009932, 0.009900, 0.009891, 0.010237, 0.010969" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.011090, 0.011039, 0.011032, 0.011428, 0.012187" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.000256, 0.000207, 0.000246, 0.000718, 0.001480" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002458, 0.002397, 0.002449, 0.002891, 0.003616" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.314578, 0.433368, 0.633339, 1.188270, 1.766120", \
            "0.349185, 0.467969, 0.667941, 1.222870, 1.800720", \
            "0.438502, 0.557475, 0.757550, 1.312450, 1.890300", \
            "0.611120, 0.730080, 0.930880, 1.488970, 2.066760", \
            "0.715170, 0.834090, 1.034730, 1.593980, 2.175870" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.030432, 0.178541, 0.461399, 1.255540, 2.082830", \
            "0.030401, 0.178548, 0.461408, 1.255530, 2.082830", \
            "0.030425, 0.178642, 0.461439, 1.255490, 2.082810", \
            "0.030380, 0.178640, 0.461530, 1.255490, 2.082530", \
            "0.030370, 0.178620, 0.461590, 1.256100, 2.083190" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.228296, 0.326118, 0.478439, 0.900600, 1.339520", \
            "0.263368, 0.361096, 0.513366, 0.935580, 1.374700", \
            "0.352356, 0.450110, 0.602390, 1.024640, 1.464140", \
            "0.525270, 0.623190, 0.775900, 1.200180, 1.639960", \
            "0.629080, 0.727270, 0.879980, 1.304960, 1.745180" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.0234, 0.0648, 0.18, 0.3" \
          );
          values ( \
            "0.026654, 0.131578, 0.331812, 0.898780, 1.489540", \
            "0.026656, 0.131584, 0.331815, 0.898780, 1.489540", \
            "0.026705, 0.131716, 0.331870, 0.898750, 1.489500", \
            "0.027170, 0.131780, 0.332070, 0.899190, 1.489460", \
            "0.028010, 0.131840, 0.332020, 0.899440, 1.489810" \
          );
        }
      }
    }
  }
}
