/* anquo_tt_1p20V_25C, written by python3 -m anquo.characterise from the netlists of signoff extract; do not edit */
library (anquo_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : anquo_tt_1p20V_25C;
  operating_conditions (anquo_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
    area : 68.9472;
    cell_leakage_power : 165358.5593;
    leakage_power () {
      value : 14404.5;
      when : "!CLK&!D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 328.488;
      when : "!CLK&!D&!SLEEP&Q";
    }
    leakage_power () {
      value : 3420.96;
      when : "!CLK&!D&SLEEP&!Q";
    }
    leakage_power () {
      value : 407.415;
      when : "!CLK&!D&SLEEP&Q";
    }
    leakage_power () {
      value : 22652.8;
      when : "!CLK&D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 2519870.0;
      when : "!CLK&D&!SLEEP&Q";
    }
    leakage_power () {
      value : 25439.8;
      when : "!CLK&D&SLEEP&!Q";
    }
    leakage_power () {
      value : 321.974;
      when : "!CLK&D&SLEEP&Q";
    }
    leakage_power () {
      value : 3411.84;
      when : "CLK&!D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 398.303;
      when : "CLK&!D&!SLEEP&Q";
    }
    leakage_power () {
      value : 3357.75;
      when : "CLK&!D&SLEEP&!Q";
    }
    leakage_power () {
      value : 344.2;
      when : "CLK&!D&SLEEP&Q";
    }
    leakage_power () {
      value : 25430.7;
      when : "CLK&D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 312.861;
      when : "CLK&D&!SLEEP&Q";
    }
    leakage_power () {
      value : 25376.6;
      when : "CLK&D&SLEEP&!Q";
    }
    leakage_power () {
      value : 258.758;
      when : "CLK&D&SLEEP&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK & !SLEEP";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002462;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.308920, 0.486919, 1.051747" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.150273, 0.431351, 0.709831" \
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
            "-0.001390, -0.001550, -0.001624, -0.001678, -0.001699" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.001374, 0.001555, 0.001631, 0.001683, 0.001703" \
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
            "0.009635, 0.009539, 0.009742, 0.011759, 0.015019" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.014492, 0.014482, 0.014632, 0.016566, 0.019894" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001707;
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
            "0.016796, -0.112205, -0.228699", \
            "0.177472, 0.046178, -0.080875", \
            "0.461381, 0.299050, 0.163499" \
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
            "0.177548, 0.208182, 0.467834", \
            "0.371985, 0.398556, 0.655577", \
            "0.811250, 0.742905, 0.952312" \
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
            "0.071994, 0.199470, 0.324595", \
            "0.038328, 0.142461, 0.262299", \
            "0.166927, 0.220647, 0.348350" \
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
            "0.104289, 0.231617, 0.380601", \
            "0.017181, 0.121991, 0.302406", \
            "-0.050861, -0.020138, -0.004453" \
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
            "0.006872, 0.006834, 0.006913, 0.007922, 0.009594" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.008687, 0.008613, 0.008730, 0.009889, 0.011653" \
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
            "0.000098, 0.000042, 0.000155, 0.001048, 0.002424" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002687, 0.002635, 0.002769, 0.003642, 0.004991" \
          );
        }
      }
    }
    pin (SLEEP) {
      direction : "input";
      clock : true;
      capacitance : 0.004423;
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
            "-0.108160, -0.246638, -0.393303", \
            "-0.179454, -0.304079, -0.440967", \
            "-0.230696, -0.361206, -0.547652" \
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
            "0.165597, 0.297065, 0.421717", \
            "0.487173, 0.600094, 0.692735", \
            "2.102186, 2.157030, 2.176603" \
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
            "-0.083257, -0.153462, -0.219134", \
            "-0.208382, -0.239812, -0.260218", \
            "-0.284611, -0.334519, -0.375398" \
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
            "0.005075, 0.004890, 0.004726, 0.005247, 0.006383" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.009706, 0.009587, 0.009652, 0.010362, 0.011535" \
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
            "0.216676, 0.280204, 0.387151, 0.683449, 0.992140", \
            "0.247930, 0.311466, 0.418473, 0.714688, 1.023400", \
            "0.318470, 0.382008, 0.489008, 0.786140, 1.095150", \
            "0.442720, 0.506270, 0.613190, 0.910540, 1.218470", \
            "0.505260, 0.568730, 0.675750, 0.972550, 1.282100" \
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
            "0.018104, 0.097464, 0.251494, 0.681480, 1.129400", \
            "0.018093, 0.097690, 0.251952, 0.681430, 1.129390", \
            "0.018097, 0.097553, 0.251958, 0.684200, 1.133250", \
            "0.018100, 0.097640, 0.251590, 0.684130, 1.134280", \
            "0.018140, 0.097720, 0.251930, 0.683230, 1.136470" \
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
            "0.182819, 0.240487, 0.331810, 0.584320, 0.847120", \
            "0.214327, 0.271928, 0.363218, 0.615720, 0.878570", \
            "0.285106, 0.342666, 0.433890, 0.687050, 0.949850", \
            "0.411170, 0.468960, 0.560190, 0.812760, 1.075770", \
            "0.477570, 0.535560, 0.626830, 0.879430, 1.143110" \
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
            "0.017075, 0.079665, 0.201507, 0.543080, 0.898960", \
            "0.017085, 0.079747, 0.201551, 0.543140, 0.899010", \
            "0.017159, 0.079751, 0.201590, 0.544480, 0.902830", \
            "0.017690, 0.079820, 0.201250, 0.544130, 0.901460", \
            "0.018580, 0.079840, 0.201470, 0.544180, 0.902240" \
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
            "0.207671, 0.271207, 0.378162, 0.674452, 0.983130", \
            "0.237322, 0.300855, 0.407916, 0.704080, 1.012810", \
            "0.312230, 0.375754, 0.482799, 0.779840, 1.088700", \
            "0.440680, 0.504170, 0.611110, 0.908480, 1.216370", \
            "0.508010, 0.571510, 0.678480, 0.975130, 1.285090" \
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
            "0.018104, 0.097492, 0.251498, 0.681463, 1.129420", \
            "0.018103, 0.097560, 0.252120, 0.681436, 1.129390", \
            "0.018091, 0.097472, 0.251960, 0.684980, 1.133300", \
            "0.018090, 0.097530, 0.251800, 0.684030, 1.134670", \
            "0.018150, 0.097670, 0.251760, 0.684250, 1.134910" \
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
            "0.173862, 0.231534, 0.322844, 0.575340, 0.838180", \
            "0.203816, 0.261410, 0.352680, 0.605240, 0.868040", \
            "0.279412, 0.336988, 0.428220, 0.680980, 0.943990", \
            "0.412330, 0.470170, 0.561420, 0.814160, 1.077170", \
            "0.485670, 0.543870, 0.635150, 0.887810, 1.151140" \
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
            "0.017047, 0.079695, 0.201418, 0.543090, 0.898950", \
            "0.017051, 0.079730, 0.201409, 0.543300, 0.898880", \
            "0.017144, 0.079760, 0.201380, 0.545050, 0.903500", \
            "0.017890, 0.079790, 0.201530, 0.543830, 0.901720", \
            "0.019060, 0.079910, 0.201430, 0.543980, 0.902260" \
          );
        }
      }
    }
  }
  cell (ANQ_TGFF_1) {
    area : 58.0608;
    cell_leakage_power : 351.8411;
    leakage_power () {
      value : 329.51;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 324.089;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 381.51;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 311.298;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 341.889;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 386.509;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 418.303;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 321.621;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002769;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.211884, 0.376557, 0.845977" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.148166, 0.355291, 0.556308" \
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.009095, 0.008852, 0.008999, 0.011005, 0.014347" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.014724, 0.014536, 0.014692, 0.016749, 0.020189" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001825;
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
            "0.073283, -0.042630, -0.128840", \
            "0.229630, 0.113337, 0.277621", \
            "0.471151, 0.355093, 0.264047" \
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
            "0.163842, 0.105957, 0.127626", \
            "0.349131, 0.314931, 0.303398", \
            "0.808712, 0.658012, 0.679734" \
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
            "0.038864, 0.158446, 0.258418", \
            "0.006990, 0.108696, 0.218420", \
            "0.132458, 0.157374, 0.329554" \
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
            "0.058796, -0.001396, -0.024158", \
            "-0.075252, -0.161817, -0.190593", \
            "-0.322478, -0.391076, -0.455262" \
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
            "0.012152, 0.012149, 0.012267, 0.013504, 0.015649" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.013607, 0.013559, 0.013722, 0.015098, 0.017304" \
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
            "0.000199, 0.000208, 0.000426, 0.001812, 0.003894" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002990, 0.002998, 0.003227, 0.004588, 0.006643" \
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
            "0.195491, 0.271394, 0.399275, 0.753655, 1.122830", \
            "0.227956, 0.303862, 0.431944, 0.786153, 1.155260", \
            "0.292986, 0.368907, 0.496988, 0.851930, 1.221010", \
            "0.393330, 0.469230, 0.597180, 0.952750, 1.322040", \
            "0.437370, 0.513200, 0.641150, 0.996880, 1.367710" \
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
            "0.019322, 0.115347, 0.299279, 0.812461, 1.347680", \
            "0.019339, 0.115266, 0.299281, 0.812448, 1.347640", \
            "0.019311, 0.115449, 0.299609, 0.817450, 1.350060", \
            "0.019270, 0.115390, 0.299640, 0.815660, 1.353210", \
            "0.019230, 0.115400, 0.299210, 0.815180, 1.352490" \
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
            "0.143620, 0.203408, 0.294701, 0.547100, 0.809900", \
            "0.176199, 0.235984, 0.327182, 0.579660, 0.842480", \
            "0.240629, 0.300452, 0.391760, 0.644930, 0.907490", \
            "0.339940, 0.399960, 0.491180, 0.744330, 1.007820", \
            "0.382370, 0.442800, 0.534050, 0.786880, 1.050240" \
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
            "0.016601, 0.080030, 0.200930, 0.542530, 0.898120", \
            "0.016621, 0.080025, 0.200968, 0.542590, 0.898250", \
            "0.016706, 0.079960, 0.200690, 0.544690, 0.902030", \
            "0.017240, 0.080100, 0.200680, 0.543770, 0.901180", \
            "0.018210, 0.080150, 0.200790, 0.543630, 0.902230" \
          );
        }
      }
    }
  }
  cell (ANQ_GDFF2_1) {
    area : 172.368;
    cell_leakage_power : 328052.4084;
    leakage_power () {
      value : 1267993.6532;
      when : "!CLK&!SLEEP";
    }
    leakage_power () {
      value : 14774.253;
      when : "!CLK&SLEEP";
    }
    leakage_power () {
      value : 14782.768;
      when : "CLK&!SLEEP";
    }
    leakage_power () {
      value : 14658.9592;
      when : "CLK&SLEEP";
    }
    ff (IQ0, IQN0) {
      clocked_on : "!CLK & !SLEEP";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "!CLK & !SLEEP";
      next_state : "D1";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.005582;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.319180, 0.512195, 1.097511" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.197438, 0.471478, 0.801349" \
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
            "-0.003132, -0.003475, -0.003633, -0.003750, -0.003797" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.003113, 0.003489, 0.003649, 0.003763, 0.003807" \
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
            "0.025316, 0.025073, 0.025408, 0.029270, 0.035669" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.033186, 0.033085, 0.033228, 0.036910, 0.043425" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      capacitance : 0.001404;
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
            "-0.000840, -0.134912, -0.271734", \
            "0.164026, 0.028104, -0.115419", \
            "0.477519, 0.301310, 0.141390" \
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
            "0.164069, 0.101208, 0.370921", \
            "0.356852, 0.301578, 0.565930", \
            "0.786818, 0.709538, 0.870991" \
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
            "0.097094, 0.229585, 0.384513", \
            "0.042405, 0.153949, 0.308511", \
            "0.164983, 0.221997, 0.359471" \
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
            "0.094364, 0.220810, 0.334174", \
            "0.044428, 0.144856, 0.250551", \
            "0.028722, 0.069132, 0.112617" \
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
            "0.006855, 0.006845, 0.006934, 0.007940, 0.009602" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.008995, 0.008952, 0.009083, 0.010243, 0.011999" \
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
            "0.000551, 0.000542, 0.000662, 0.001549, 0.002918" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002270, 0.002245, 0.002383, 0.003250, 0.004589" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.001343;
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
            "0.001172, -0.133152, -0.270138", \
            "0.166022, 0.030413, -0.113505", \
            "0.482969, 0.305642, 0.145607" \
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
            "0.157498, 0.092989, 0.390377", \
            "0.350211, 0.295503, 0.585591", \
            "0.775063, 0.703883, 0.882609" \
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
            "0.096203, 0.227555, 0.383326", \
            "0.037227, 0.151740, 0.312327", \
            "0.139540, 0.198034, 0.350940" \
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
            "0.102286, 0.228987, 0.346305", \
            "0.049794, 0.151276, 0.266326", \
            "0.038927, 0.080613, 0.128544" \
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
            "0.006760, 0.006749, 0.006839, 0.007851, 0.009519" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.008883, 0.008840, 0.008973, 0.010143, 0.011907" \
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
            "0.000623, 0.000614, 0.000727, 0.001600, 0.002958" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002384, 0.002355, 0.002490, 0.003344, 0.004671" \
          );
        }
      }
    }
    pin (SLEEP) {
      direction : "input";
      clock : true;
      capacitance : 0.006025;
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
            "-0.120673, -0.264095, -0.431856", \
            "-0.193106, -0.323531, -0.477013", \
            "-0.208924, -0.338405, -0.536754" \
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
            "0.203995, 0.342286, 0.509054", \
            "0.500665, 0.623862, 0.744523", \
            "2.111523, 2.185664, 2.233694" \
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
            "-0.094987, -0.167309, -0.243936", \
            "-0.217319, -0.254919, -0.281693", \
            "-0.261775, -0.303347, -0.336392" \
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
            "0.011430, 0.011228, 0.010897, 0.011510, 0.013082" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.016800, 0.016619, 0.016695, 0.017693, 0.019368" \
          );
        }
      }
    }
    pin (Q0) {
      direction : "output";
      function : "IQ0";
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
            "0.256705, 0.319042, 0.425997, 0.722189, 1.030750", \
            "0.287774, 0.350099, 0.457119, 0.753282, 1.061840", \
            "0.360638, 0.422979, 0.529990, 0.827220, 1.135660", \
            "0.497160, 0.559480, 0.666450, 0.963680, 1.271710", \
            "0.572640, 0.634830, 0.741850, 1.038530, 1.348100" \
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
            "0.020489, 0.099474, 0.254101, 0.683709, 1.131570", \
            "0.020479, 0.099601, 0.254283, 0.683646, 1.131580", \
            "0.020477, 0.099423, 0.254084, 0.686510, 1.134460", \
            "0.020450, 0.099390, 0.253710, 0.686700, 1.134980", \
            "0.020460, 0.099450, 0.254110, 0.685300, 1.137220" \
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
            "0.216689, 0.272996, 0.364602, 0.617420, 0.880370", \
            "0.248203, 0.304391, 0.395882, 0.648760, 0.911680", \
            "0.321657, 0.377748, 0.469140, 0.722040, 0.985640", \
            "0.460780, 0.517090, 0.608410, 0.861200, 1.124200", \
            "0.540940, 0.597560, 0.688890, 0.941640, 1.204930" \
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
            "0.018585, 0.081328, 0.203043, 0.544890, 0.900700", \
            "0.018593, 0.081368, 0.203345, 0.545110, 0.900660", \
            "0.018661, 0.081385, 0.203000, 0.546410, 0.904170", \
            "0.019220, 0.081510, 0.203060, 0.545420, 0.903070", \
            "0.020160, 0.081610, 0.203180, 0.545830, 0.903960" \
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
            "0.245445, 0.307780, 0.414780, 0.710938, 1.019480", \
            "0.274710, 0.337048, 0.444045, 0.740224, 1.048770", \
            "0.349678, 0.412010, 0.519041, 0.815950, 1.124970", \
            "0.476870, 0.539160, 0.646170, 0.943040, 1.251330", \
            "0.530840, 0.593040, 0.700010, 0.996470, 1.305140" \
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
            "0.020480, 0.099572, 0.253805, 0.683675, 1.131610", \
            "0.020484, 0.099632, 0.253959, 0.683796, 1.131570", \
            "0.020479, 0.099676, 0.254297, 0.687200, 1.135770", \
            "0.020440, 0.099570, 0.254010, 0.685700, 1.135640", \
            "0.020480, 0.099610, 0.253650, 0.684970, 1.137290" \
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
            "0.205556, 0.261858, 0.353487, 0.606360, 0.869300", \
            "0.235306, 0.291496, 0.383022, 0.635870, 0.898820", \
            "0.311589, 0.367691, 0.459080, 0.712330, 0.975380", \
            "0.445900, 0.502310, 0.593620, 0.846630, 1.109480", \
            "0.508200, 0.565150, 0.656490, 0.909180, 1.172400" \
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
            "0.018547, 0.081335, 0.203190, 0.545010, 0.900680", \
            "0.018559, 0.081365, 0.203342, 0.545130, 0.900720", \
            "0.018645, 0.081364, 0.203200, 0.546370, 0.904860", \
            "0.019510, 0.081570, 0.203200, 0.545440, 0.903130", \
            "0.020920, 0.081900, 0.203090, 0.545460, 0.903570" \
          );
        }
      }
    }
    pin (Q1) {
      direction : "output";
      function : "IQ1";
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
            "0.245849, 0.308572, 0.415504, 0.711807, 1.020490", \
            "0.276922, 0.339650, 0.446555, 0.742925, 1.051520", \
            "0.349811, 0.412543, 0.519438, 0.816770, 1.125170", \
            "0.486010, 0.548750, 0.655700, 0.952630, 1.261050", \
            "0.560840, 0.623500, 0.730360, 1.027000, 1.336890" \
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
            "0.017843, 0.096506, 0.251118, 0.681029, 1.128890", \
            "0.017834, 0.096674, 0.250869, 0.681190, 1.128830", \
            "0.017824, 0.096498, 0.251552, 0.682990, 1.131510", \
            "0.017850, 0.096510, 0.251530, 0.684130, 1.133020", \
            "0.017890, 0.096570, 0.251000, 0.683480, 1.134040" \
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
            "0.199202, 0.255701, 0.347044, 0.599670, 0.862520", \
            "0.230713, 0.287116, 0.378376, 0.631000, 0.893870", \
            "0.304120, 0.360481, 0.451710, 0.704580, 0.967870", \
            "0.441780, 0.498400, 0.589610, 0.842300, 1.105150", \
            "0.519950, 0.576970, 0.668210, 0.920850, 1.184140" \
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
            "0.016153, 0.078705, 0.200784, 0.542730, 0.898440", \
            "0.016161, 0.078704, 0.200934, 0.542640, 0.898550", \
            "0.016238, 0.078710, 0.200730, 0.544290, 0.901100", \
            "0.016840, 0.078830, 0.200630, 0.543290, 0.901140", \
            "0.017880, 0.078980, 0.200610, 0.544090, 0.901850" \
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
            "0.234539, 0.297272, 0.404174, 0.700532, 1.009210", \
            "0.263814, 0.326542, 0.433460, 0.729813, 1.038440", \
            "0.338860, 0.401597, 0.508505, 0.805680, 1.114700", \
            "0.465680, 0.528410, 0.635340, 0.932320, 1.240510", \
            "0.518780, 0.581450, 0.688350, 0.984810, 1.293680" \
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
            "0.017827, 0.096653, 0.251479, 0.681063, 1.128880", \
            "0.017836, 0.096634, 0.251571, 0.681013, 1.128830", \
            "0.017826, 0.096694, 0.250878, 0.684490, 1.132980", \
            "0.017840, 0.096650, 0.251460, 0.681960, 1.133570", \
            "0.017900, 0.096700, 0.250850, 0.682070, 1.134890" \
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
            "0.188217, 0.244712, 0.336067, 0.588680, 0.851550", \
            "0.217978, 0.274378, 0.365659, 0.618290, 0.881110", \
            "0.294152, 0.350502, 0.441720, 0.694770, 0.957450", \
            "0.425970, 0.482730, 0.573970, 0.826680, 1.089590", \
            "0.485540, 0.542960, 0.634220, 0.886790, 1.149740" \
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
            "0.016111, 0.078714, 0.200926, 0.542540, 0.898410", \
            "0.016115, 0.078689, 0.200921, 0.542700, 0.898490", \
            "0.016210, 0.078676, 0.200940, 0.544570, 0.902960", \
            "0.017180, 0.078830, 0.200860, 0.543160, 0.900990", \
            "0.018710, 0.079210, 0.200620, 0.543910, 0.901420" \
          );
        }
      }
    }
  }
}
