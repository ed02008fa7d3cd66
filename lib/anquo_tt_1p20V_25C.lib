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
}
