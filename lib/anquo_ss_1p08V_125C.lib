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
    area : 68.9472;
    cell_leakage_power : 51690.8881;
    leakage_power () {
      value : 2050.6;
      when : "!CLK&!D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 1421.61;
      when : "!CLK&!D&!SLEEP&Q";
    }
    leakage_power () {
      value : 11149.8;
      when : "!CLK&!D&SLEEP&!Q";
    }
    leakage_power () {
      value : 2211.89;
      when : "!CLK&!D&SLEEP&Q";
    }
    leakage_power () {
      value : 33545.9;
      when : "!CLK&D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 600871.0;
      when : "!CLK&D&!SLEEP&Q";
    }
    leakage_power () {
      value : 48178.3;
      when : "!CLK&D&SLEEP&!Q";
    }
    leakage_power () {
      value : 1617.82;
      when : "!CLK&D&SLEEP&Q";
    }
    leakage_power () {
      value : 11277.5;
      when : "CLK&!D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 2339.75;
      when : "CLK&!D&!SLEEP&Q";
    }
    leakage_power () {
      value : 10945.0;
      when : "CLK&!D&SLEEP&!Q";
    }
    leakage_power () {
      value : 2006.91;
      when : "CLK&!D&SLEEP&Q";
    }
    leakage_power () {
      value : 48306.2;
      when : "CLK&D&!SLEEP&!Q";
    }
    leakage_power () {
      value : 1745.68;
      when : "CLK&D&!SLEEP&Q";
    }
    leakage_power () {
      value : 47973.4;
      when : "CLK&D&SLEEP&!Q";
    }
    leakage_power () {
      value : 1412.85;
      when : "CLK&D&SLEEP&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK & !SLEEP";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002367;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.523932, 0.682010, 1.448703" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.240229, 0.609701, 1.157364" \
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
            "-0.000847, -0.000942, -0.000989, -0.001074, -0.001119" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.005576, 0.005672, 0.005782, 0.005904, 0.005960" \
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
            "0.007966, 0.007868, 0.007861, 0.008500, 0.009707" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.011726, 0.011685, 0.011652, 0.012161, 0.013256" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001666;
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
            "0.033208, -0.136488, -0.380939", \
            "0.233287, 0.063273, -0.189731", \
            "0.674954, 0.485701, 0.218804" \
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
            "0.294854, 0.290368, 0.601353", \
            "0.512801, 0.512801, 0.816521", \
            "1.114467, 1.045143, 1.321052" \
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
            "0.124954, 0.290568, 0.540476", \
            "0.043998, 0.185771, 0.409256", \
            "0.119929, 0.210442, 0.413341" \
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
            "0.174539, 0.333211, 0.608903", \
            "0.055173, 0.208120, 0.493062", \
            "-0.053553, 0.018857, 0.147837" \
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
            "0.005659, 0.005612, 0.005580, 0.005848, 0.006404" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.007086, 0.007023, 0.006993, 0.007326, 0.007940" \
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
            "0.000180, 0.000100, 0.000097, 0.000361, 0.000820" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002249, 0.002164, 0.002170, 0.002421, 0.002856" \
          );
        }
      }
    }
    pin (SLEEP) {
      direction : "input";
      clock : true;
      capacitance : 0.004305;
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
            "-0.174821, -0.354907, -0.636611", \
            "-0.276666, -0.441268, -0.689589", \
            "-0.376622, -0.534720, -0.808363" \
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
            "0.269938, 0.439288, 0.680417", \
            "0.538828, 0.703503, 0.926226", \
            "2.147257, 2.280524, 2.406722" \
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
            "-0.131348, -0.222948, -0.373137", \
            "-0.301189, -0.347684, -0.429346", \
            "-0.465841, -0.533922, -0.598977" \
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
            "-0.000374, -0.000442, -0.000515, -0.000372, -0.000010" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.005510, 0.005410, 0.005424, 0.005659, 0.006046" \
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
            "0.350655, 0.450121, 0.617644, 1.082530, 1.566630", \
            "0.384221, 0.483684, 0.651203, 1.116090, 1.600190", \
            "0.474083, 0.573762, 0.741381, 1.206250, 1.690360", \
            "0.680690, 0.780350, 0.948790, 1.417330, 1.901360", \
            "0.817970, 0.917610, 1.085880, 1.556170, 2.051220" \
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
            "0.028363, 0.151199, 0.388475, 1.053980, 1.747300", \
            "0.028382, 0.151192, 0.388474, 1.053980, 1.747300", \
            "0.028390, 0.151310, 0.388503, 1.053930, 1.747260", \
            "0.028360, 0.151300, 0.388550, 1.054220, 1.746850", \
            "0.028400, 0.151300, 0.388550, 1.054390, 1.747750" \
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
            "0.293675, 0.388528, 0.541460, 0.964140, 1.403790", \
            "0.327807, 0.422528, 0.575250, 0.997810, 1.437500", \
            "0.418784, 0.513363, 0.665850, 1.088260, 1.528010", \
            "0.627130, 0.721710, 0.874490, 1.298050, 1.737790", \
            "0.768430, 0.863230, 1.015860, 1.440360, 1.884790" \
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
            "0.027466, 0.131342, 0.333007, 0.900040, 1.490790", \
            "0.027460, 0.131353, 0.333019, 0.900040, 1.490790", \
            "0.027448, 0.131488, 0.333080, 0.900000, 1.490770", \
            "0.027930, 0.131490, 0.333080, 0.900220, 1.490640", \
            "0.028700, 0.131620, 0.333260, 0.900400, 1.491600" \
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
            "0.334386, 0.433833, 0.601355, 1.066250, 1.550350", \
            "0.364959, 0.464408, 0.631929, 1.096820, 1.580930", \
            "0.457541, 0.557210, 0.724831, 1.189700, 1.673810", \
            "0.668620, 0.768250, 0.936620, 1.404090, 1.888140", \
            "0.802590, 0.902150, 1.070380, 1.541550, 2.029090" \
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
            "0.028386, 0.151189, 0.388471, 1.053970, 1.747290", \
            "0.028365, 0.151189, 0.388468, 1.053980, 1.747300", \
            "0.028392, 0.151306, 0.388372, 1.053920, 1.747270", \
            "0.028370, 0.151270, 0.388710, 1.054020, 1.746840", \
            "0.028400, 0.151290, 0.388640, 1.054310, 1.747940" \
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
            "0.277233, 0.372161, 0.525123, 0.947820, 1.387480", \
            "0.308419, 0.403194, 0.555944, 0.978520, 1.418210", \
            "0.402491, 0.497057, 0.649570, 1.071970, 1.511720", \
            "0.618050, 0.712630, 0.865360, 1.289090, 1.728880", \
            "0.759650, 0.854530, 1.007190, 1.431890, 1.876140" \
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
            "0.027391, 0.131337, 0.333007, 0.900040, 1.490790", \
            "0.027371, 0.131353, 0.333015, 0.900040, 1.490790", \
            "0.027451, 0.131469, 0.333030, 0.900000, 1.490770", \
            "0.028050, 0.131520, 0.333160, 0.900390, 1.490750", \
            "0.029130, 0.131670, 0.333270, 0.900590, 1.491700" \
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
            "0.242458, 0.501239, 0.920002" \
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.007459, 0.007264, 0.007179, 0.007800, 0.008998" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.011821, 0.011675, 0.011574, 0.012133, 0.013296" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001768;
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
            "0.127400, -0.033325, -0.226942", \
            "0.320887, 0.159518, 0.312819", \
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
            "0.269437, 0.185710, 0.152817", \
            "0.481104, 0.415980, 0.358348", \
            "1.102682, 0.929373, 0.910655" \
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
            "0.067436, 0.226107, 0.433373", \
            "-0.001397, 0.127805, 0.345004", \
            "0.094284, 0.138032, 0.374119" \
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
            "0.099170, 0.001983, 0.015867", \
            "-0.049586, -0.201136, -0.187867", \
            "-0.432952, -0.531762, -0.566459" \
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
            "0.009932, 0.009900, 0.009891, 0.010237, 0.010970" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.011090, 0.011039, 0.011031, 0.011428, 0.012186" \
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
            "0.000256, 0.000207, 0.000247, 0.000718, 0.001480" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002457, 0.002397, 0.002449, 0.002890, 0.003616" \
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
            "0.314577, 0.433366, 0.633338, 1.188270, 1.766120", \
            "0.349184, 0.467967, 0.667939, 1.222870, 1.800720", \
            "0.438501, 0.557474, 0.757548, 1.312450, 1.890300", \
            "0.611120, 0.730070, 0.930880, 1.488970, 2.066760", \
            "0.715170, 0.834080, 1.034730, 1.593980, 2.175860" \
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
            "0.030431, 0.178540, 0.461399, 1.255530, 2.082830", \
            "0.030401, 0.178549, 0.461407, 1.255530, 2.082830", \
            "0.030425, 0.178642, 0.461439, 1.255490, 2.082810", \
            "0.030380, 0.178640, 0.461530, 1.255490, 2.082530", \
            "0.030380, 0.178620, 0.461600, 1.256110, 2.083190" \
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
            "0.228295, 0.326116, 0.478438, 0.900600, 1.339520", \
            "0.263367, 0.361094, 0.513364, 0.935580, 1.374700", \
            "0.352354, 0.450108, 0.602390, 1.024640, 1.464140", \
            "0.525260, 0.623190, 0.775890, 1.200180, 1.639960", \
            "0.629080, 0.727270, 0.879970, 1.304960, 1.745170" \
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
            "0.026654, 0.131577, 0.331812, 0.898780, 1.489540", \
            "0.026656, 0.131584, 0.331815, 0.898780, 1.489540", \
            "0.026705, 0.131716, 0.331870, 0.898750, 1.489500", \
            "0.027170, 0.131780, 0.332060, 0.899190, 1.489470", \
            "0.028010, 0.131830, 0.332020, 0.899430, 1.489810" \
          );
        }
      }
    }
  }
}
