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
            "0.309298, 0.486892, 1.052177" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.149623, 0.431226, 0.710321" \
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
            "-0.001156, -0.001258, -0.001346, -0.001452, -0.001500" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.006935, 0.007167, 0.007286, 0.007421, 0.007479" \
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
            "0.009637, 0.009539, 0.009743, 0.011759, 0.015018" \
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
            "0.016762, -0.111818, -0.228437", \
            "0.177384, 0.046560, -0.080807", \
            "0.461437, 0.299220, 0.163345" \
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
            "0.177487, 0.208137, 0.468287", \
            "0.372179, 0.398690, 0.655728", \
            "0.811522, 0.742892, 0.952249" \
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
            "0.071402, 0.199332, 0.325277", \
            "0.038411, 0.142471, 0.261896", \
            "0.165940, 0.221002, 0.347720" \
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
            "0.104128, 0.232058, 0.381804", \
            "0.017460, 0.122218, 0.303101", \
            "-0.049782, -0.018857, -0.003017" \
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
            "-0.108467, -0.246888, -0.393351", \
            "-0.179741, -0.304430, -0.440522", \
            "-0.230248, -0.361491, -0.547834" \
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
            "0.165730, 0.297390, 0.421920", \
            "0.487293, 0.599935, 0.692489", \
            "2.101774, 2.155922, 2.176600" \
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
            "-0.083298, -0.153466, -0.219095", \
            "-0.208351, -0.239943, -0.260108", \
            "-0.284615, -0.334349, -0.375752" \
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
            "-0.000540, -0.000645, -0.000646, 0.000007, 0.001195" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.006871, 0.006785, 0.006923, 0.007704, 0.008924" \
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
            "0.216618, 0.280129, 0.386976, 0.683417, 0.992100", \
            "0.247898, 0.311412, 0.418261, 0.714700, 1.023380", \
            "0.318459, 0.382292, 0.489319, 0.785730, 1.094420", \
            "0.442910, 0.506680, 0.614900, 0.913430, 1.221990", \
            "0.505480, 0.569240, 0.677090, 0.982560, 1.295230" \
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
            "0.018226, 0.097308, 0.250836, 0.681227, 1.129600", \
            "0.018214, 0.097322, 0.250860, 0.681229, 1.129610", \
            "0.018170, 0.097475, 0.250879, 0.681150, 1.129560", \
            "0.018090, 0.097360, 0.251040, 0.681830, 1.129530", \
            "0.018270, 0.097360, 0.251130, 0.681720, 1.130360" \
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
            "0.182778, 0.240432, 0.331657, 0.584190, 0.847100", \
            "0.214313, 0.271899, 0.363088, 0.615610, 0.878520", \
            "0.285124, 0.342841, 0.434000, 0.686510, 0.949420", \
            "0.411370, 0.469210, 0.560970, 0.814530, 1.077360", \
            "0.477740, 0.535910, 0.627410, 0.882740, 1.145100" \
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
            "0.017116, 0.079487, 0.200810, 0.542620, 0.898780", \
            "0.017123, 0.079489, 0.200818, 0.542620, 0.898780", \
            "0.017196, 0.079737, 0.200860, 0.542550, 0.898750", \
            "0.017790, 0.079740, 0.200950, 0.543030, 0.899120", \
            "0.018600, 0.079910, 0.201140, 0.543890, 0.899260" \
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
            "0.207571, 0.271078, 0.377931, 0.674375, 0.983060", \
            "0.237277, 0.300794, 0.407644, 0.704088, 1.012770", \
            "0.312228, 0.376101, 0.483168, 0.779570, 1.088260", \
            "0.440820, 0.504570, 0.612650, 0.911030, 1.219640", \
            "0.508260, 0.571960, 0.679780, 0.985300, 1.295940" \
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
            "0.018227, 0.097302, 0.250835, 0.681227, 1.129600", \
            "0.018178, 0.097310, 0.250862, 0.681221, 1.129610", \
            "0.018136, 0.097414, 0.250948, 0.681150, 1.129550", \
            "0.018210, 0.097450, 0.250930, 0.681830, 1.129580", \
            "0.018280, 0.097460, 0.251050, 0.681610, 1.130350" \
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
            "0.173793, 0.231443, 0.322668, 0.575210, 0.838120", \
            "0.203818, 0.261407, 0.352591, 0.605120, 0.868030", \
            "0.279473, 0.337171, 0.428370, 0.680870, 0.943780", \
            "0.412540, 0.470440, 0.562080, 0.815380, 1.078200", \
            "0.485910, 0.544220, 0.635620, 0.889180, 1.152000" \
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
            "0.017086, 0.079483, 0.200796, 0.542630, 0.898780", \
            "0.017160, 0.079481, 0.200808, 0.542620, 0.898780", \
            "0.017175, 0.079694, 0.200930, 0.542580, 0.898730", \
            "0.017970, 0.079790, 0.200890, 0.542990, 0.899090", \
            "0.019090, 0.079980, 0.201080, 0.543840, 0.899720" \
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
            "0.212008, 0.376707, 0.845956" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.148138, 0.355474, 0.556693" \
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
            "0.073576, -0.042295, 0.193933", \
            "0.229829, 0.113413, 0.277087", \
            "0.471143, 0.355372, 0.264558" \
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
            "0.164031, 0.106469, 0.128148", \
            "0.349127, 0.315124, 0.303598", \
            "0.808749, 0.658317, 0.679807" \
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
            "0.039668, 0.158672, 0.258833", \
            "0.006984, 0.108949, 0.218596", \
            "0.132752, 0.157643, 0.330371" \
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
            "0.059502, -0.000992, -0.024792", \
            "-0.075426, -0.162026, -0.190660", \
            "-0.322829, -0.391467, -0.455581" \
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
            "0.195391, 0.271261, 0.399057, 0.753587, 1.122740", \
            "0.227918, 0.303794, 0.431594, 0.786119, 1.155270", \
            "0.292944, 0.369075, 0.496977, 0.851450, 1.220610", \
            "0.393410, 0.469510, 0.598560, 0.956890, 1.325820", \
            "0.437560, 0.513580, 0.642450, 1.000980, 1.374000" \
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
            "0.019409, 0.115072, 0.298273, 0.812347, 1.347880", \
            "0.019384, 0.115062, 0.298298, 0.812342, 1.347880", \
            "0.019375, 0.115182, 0.298352, 0.812270, 1.347860", \
            "0.019360, 0.115170, 0.298540, 0.812670, 1.347400", \
            "0.019280, 0.115180, 0.298570, 0.813400, 1.348740" \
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
            "0.143579, 0.203342, 0.294464, 0.546940, 0.809840", \
            "0.176223, 0.235994, 0.327113, 0.579590, 0.842490", \
            "0.240643, 0.300651, 0.391880, 0.644330, 0.907230", \
            "0.340070, 0.400230, 0.492130, 0.747780, 1.010630", \
            "0.382570, 0.443110, 0.534770, 0.788780, 1.057880" \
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
            "0.016653, 0.079778, 0.200122, 0.541880, 0.898040", \
            "0.016693, 0.079776, 0.200123, 0.541890, 0.898040", \
            "0.016747, 0.080073, 0.200190, 0.541880, 0.898020", \
            "0.017330, 0.080010, 0.200490, 0.542170, 0.898250", \
            "0.018300, 0.080160, 0.200520, 0.542900, 0.898270" \
          );
        }
      }
    }
  }
}
