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
    area : 76.2048;
    cell_leakage_power : 163981.8293;
    leakage_power () {
      value : 14404.5;
      when : "!CLK&!D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 326.753;
      when : "!CLK&!D&!SLEEP&Q";
    }
    leakage_power () {
      value : 3420.95;
      when : "!CLK&!D&SLEEP&!Q";
    }
    leakage_power () {
      value : 407.415;
      when : "!CLK&!D&SLEEP&Q";
    }
    leakage_power () {
      value : 626.874;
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
      value : 3357.74;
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
      value : 312.862;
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
      capacitance : 0.002526;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.313754, 0.497795, 1.077090" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.158535, 0.443277, 0.735925" \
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
            "-0.001127, -0.001229, -0.001315, -0.001419, -0.001466" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.006950, 0.007180, 0.007296, 0.007429, 0.007487" \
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
            "0.010220, 0.010115, 0.010312, 0.012299, 0.015532" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.015561, 0.015544, 0.015664, 0.017559, 0.020850" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00166;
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
            "0.023490, -0.096120, -0.200030", \
            "0.192944, 0.069612, -0.047380", \
            "0.555024, 0.349826, 0.210485" \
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
            "0.181972, 0.109459, 0.111702", \
            "0.379095, 0.342787, 0.304750", \
            "0.821228, 0.748438, 0.865595" \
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
            "0.083303, 0.205282, 0.248917", \
            "0.061458, 0.141773, 0.107552", \
            "0.131998, 0.099564, -0.013577" \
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
            "0.099170, 0.234041, 0.398663", \
            "0.055173, 0.180883, 0.351988", \
            "0.198374, 0.281344, 0.494803" \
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
            "0.006929, 0.006885, 0.006956, 0.007942, 0.009604" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.009466, 0.009390, 0.009499, 0.010667, 0.012436" \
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
            "0.000716, 0.000654, 0.000741, 0.001589, 0.002932" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002684, 0.002610, 0.002729, 0.003562, 0.004873" \
          );
        }
      }
    }
    pin (SLEEP) {
      direction : "input";
      clock : true;
      capacitance : 0.005011;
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
            "-0.111518, -0.251559, -0.405200", \
            "-0.190834, -0.313867, -0.452496", \
            "-0.255341, -0.380650, -0.565283" \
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
            "0.172778, 0.305862, 0.434807", \
            "0.489411, 0.601752, 0.689911", \
            "2.104806, 2.158500, 2.153841" \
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
            "-0.094738, -0.172150, -0.264402", \
            "-0.229371, -0.265109, -0.311997", \
            "-0.327831, -0.376658, -0.437725" \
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
            "-0.000485, -0.000607, -0.000617, 0.000038, 0.001232" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.006694, 0.006590, 0.006727, 0.007512, 0.008738" \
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
            "0.226354, 0.289450, 0.396274, 0.692708, 1.001390", \
            "0.257475, 0.320575, 0.427402, 0.723833, 1.032510", \
            "0.329029, 0.392449, 0.499369, 0.795790, 1.104460", \
            "0.458670, 0.522020, 0.630040, 0.932540, 1.240950", \
            "0.526330, 0.589620, 0.697510, 1.000440, 1.305820" \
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
            "0.018033, 0.096890, 0.250671, 0.681059, 1.129450", \
            "0.018091, 0.096891, 0.250690, 0.681058, 1.129440", \
            "0.018067, 0.097027, 0.250681, 0.680990, 1.129400", \
            "0.018050, 0.097030, 0.250870, 0.681270, 1.129520", \
            "0.018140, 0.097040, 0.250970, 0.681650, 1.129960" \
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
            "0.187410, 0.244349, 0.335556, 0.588090, 0.851000", \
            "0.218823, 0.275701, 0.366869, 0.619390, 0.882300", \
            "0.290616, 0.347603, 0.438810, 0.691300, 0.954200", \
            "0.421250, 0.478400, 0.570120, 0.825210, 1.088070", \
            "0.491780, 0.549250, 0.640760, 0.893640, 1.158490" \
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
            "0.016679, 0.078960, 0.200589, 0.542430, 0.898590", \
            "0.016716, 0.078972, 0.200604, 0.542430, 0.898580", \
            "0.016756, 0.079108, 0.200720, 0.542390, 0.898530", \
            "0.017350, 0.079220, 0.201040, 0.542840, 0.898680", \
            "0.018250, 0.079360, 0.201050, 0.543540, 0.899830" \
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
            "0.221322, 0.284411, 0.391238, 0.687674, 0.996350", \
            "0.250511, 0.313608, 0.420434, 0.716867, 1.025550", \
            "0.327704, 0.391092, 0.498028, 0.794440, 1.103120", \
            "0.464810, 0.528110, 0.636210, 0.938500, 1.247000", \
            "0.539080, 0.602390, 0.710250, 1.009520, 1.318660" \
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
            "0.018002, 0.096898, 0.250666, 0.681061, 1.129440", \
            "0.018031, 0.096892, 0.250690, 0.681053, 1.129440", \
            "0.018053, 0.097056, 0.250730, 0.680980, 1.129410", \
            "0.018060, 0.097050, 0.250880, 0.681210, 1.129580", \
            "0.018120, 0.096970, 0.250980, 0.681690, 1.129640" \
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
            "0.182448, 0.239375, 0.330583, 0.583110, 0.846030", \
            "0.211960, 0.268826, 0.359995, 0.612520, 0.875430", \
            "0.289777, 0.346743, 0.437940, 0.690430, 0.953340", \
            "0.430340, 0.487570, 0.579200, 0.834090, 1.096920", \
            "0.509520, 0.567220, 0.658590, 0.911190, 1.179350" \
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
            "0.016648, 0.078958, 0.200597, 0.542430, 0.898590", \
            "0.016631, 0.078964, 0.200606, 0.542430, 0.898580", \
            "0.016802, 0.079107, 0.200720, 0.542380, 0.898540", \
            "0.017590, 0.079260, 0.200880, 0.543020, 0.898900", \
            "0.018830, 0.079450, 0.200980, 0.543040, 0.900180" \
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
            "0.009096, 0.008853, 0.009000, 0.011006, 0.014348" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.014723, 0.014535, 0.014691, 0.016748, 0.020189" \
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
            "0.471143, 0.354679, 0.264558" \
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
            "0.808056, 0.658317, 0.679807" \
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
            "0.083303, 0.205282, -0.021817", \
            "-0.025840, -0.152947, -0.187867", \
            "-0.232316, -0.349982, -0.449546" \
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
            "0.048593, 0.167597, 0.272717", \
            "0.032824, 0.135487, 0.237452", \
            "0.235333, 0.259470, 0.427672" \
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
            "0.012151, 0.012149, 0.012266, 0.013504, 0.015649" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.013608, 0.013560, 0.013722, 0.015098, 0.017304" \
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
            "0.000199, 0.000207, 0.000426, 0.001812, 0.003893" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002991, 0.002999, 0.003227, 0.004589, 0.006644" \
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
            "0.195392, 0.271262, 0.399058, 0.753588, 1.122740", \
            "0.227919, 0.303795, 0.431595, 0.786120, 1.155270", \
            "0.292945, 0.369076, 0.496978, 0.851450, 1.220610", \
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
            "0.019385, 0.115062, 0.298298, 0.812351, 1.347890", \
            "0.019375, 0.115182, 0.298352, 0.812280, 1.347850", \
            "0.019360, 0.115170, 0.298540, 0.812670, 1.347400", \
            "0.019280, 0.115180, 0.298570, 0.813400, 1.348730" \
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
            "0.143579, 0.203343, 0.294465, 0.546940, 0.809840", \
            "0.176223, 0.235995, 0.327114, 0.579590, 0.842490", \
            "0.240643, 0.300652, 0.391880, 0.644340, 0.907230", \
            "0.340070, 0.400230, 0.492130, 0.747780, 1.010630", \
            "0.382570, 0.443120, 0.534770, 0.788780, 1.057890" \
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
            "0.016694, 0.079777, 0.200123, 0.541890, 0.898040", \
            "0.016747, 0.080072, 0.200190, 0.541880, 0.898020", \
            "0.017340, 0.080000, 0.200480, 0.542180, 0.898250", \
            "0.018300, 0.080160, 0.200520, 0.542900, 0.898260" \
          );
        }
      }
    }
  }
}
