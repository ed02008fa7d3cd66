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
            "0.523328, 0.681703, 1.448280" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.240280, 0.609753, 1.157901" \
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
            "-0.001047, -0.001172, -0.001241, -0.001291, -0.001311" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.001061, 0.001185, 0.001252, 0.001301, 0.001320" \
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
            "0.032612, -0.136270, -0.380856", \
            "0.233616, 0.062778, -0.190164", \
            "0.674805, 0.485967, 0.218846" \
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
            "0.294706, 0.290321, 0.600048", \
            "0.513122, 0.514466, 0.817931", \
            "1.114270, 1.045390, 1.319851" \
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
            "0.124558, 0.290493, 0.540019", \
            "0.043372, 0.185243, 0.408624", \
            "0.119895, 0.209806, 0.413134" \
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
            "0.174368, 0.333074, 0.608716", \
            "0.054881, 0.208124, 0.492397", \
            "-0.054683, 0.019191, 0.145760" \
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
            "-0.174455, -0.354806, -0.637073", \
            "-0.276668, -0.441595, -0.690049", \
            "-0.376360, -0.535133, -0.808642" \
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
            "0.269974, 0.438850, 0.680065", \
            "0.538673, 0.702885, 0.926496", \
            "2.147205, 2.280876, 2.406661" \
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
            "-0.131326, -0.222910, -0.373174", \
            "-0.301545, -0.347642, -0.429832", \
            "-0.465733, -0.533781, -0.598297" \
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
            "0.004115, 0.004032, 0.003844, 0.003872, 0.004187" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.007890, 0.007785, 0.007747, 0.007924, 0.008280" \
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
            "0.350803, 0.450304, 0.617945, 1.082650, 1.566740", \
            "0.384309, 0.483809, 0.651398, 1.116170, 1.600260", \
            "0.474202, 0.573684, 0.741558, 1.207120, 1.690660", \
            "0.680650, 0.780120, 0.947970, 1.413590, 1.897960", \
            "0.817910, 0.917170, 1.085030, 1.550740, 2.036440" \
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
            "0.028403, 0.151727, 0.389374, 1.053780, 1.747150", \
            "0.028412, 0.151555, 0.389294, 1.053640, 1.747120", \
            "0.028416, 0.151558, 0.390107, 1.057720, 1.749640", \
            "0.028410, 0.151540, 0.389170, 1.058870, 1.755660", \
            "0.028430, 0.151780, 0.389890, 1.056760, 1.754480" \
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
            "0.293736, 0.388624, 0.541642, 0.964220, 1.403830", \
            "0.327827, 0.422569, 0.575382, 0.997840, 1.437490", \
            "0.418822, 0.513278, 0.665790, 1.088720, 1.528280", \
            "0.627010, 0.721480, 0.873850, 1.296430, 1.737840", \
            "0.768330, 0.862860, 1.015280, 1.438040, 1.880600" \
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
            "0.027467, 0.131728, 0.333993, 0.900210, 1.490660", \
            "0.027462, 0.131679, 0.333918, 0.900290, 1.490710", \
            "0.027504, 0.131731, 0.334120, 0.903210, 1.493880", \
            "0.027960, 0.131730, 0.333790, 0.903140, 1.496370", \
            "0.028740, 0.131920, 0.334060, 0.903160, 1.493930" \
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
            "0.334604, 0.434109, 0.601724, 1.066420, 1.550540", \
            "0.365087, 0.464550, 0.632187, 1.096920, 1.581000", \
            "0.457619, 0.557106, 0.724751, 1.190580, 1.674070", \
            "0.668450, 0.767940, 0.935820, 1.400820, 1.886080", \
            "0.802430, 0.901680, 1.069330, 1.534840, 2.021380" \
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
            "0.028401, 0.151502, 0.389227, 1.053720, 1.747150", \
            "0.028402, 0.151545, 0.389378, 1.053670, 1.747160", \
            "0.028407, 0.151544, 0.389882, 1.057450, 1.749570", \
            "0.028430, 0.151540, 0.389550, 1.056460, 1.756960", \
            "0.028430, 0.151700, 0.390040, 1.056640, 1.751810" \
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
            "0.277349, 0.372306, 0.525364, 0.947960, 1.387570", \
            "0.308444, 0.403230, 0.556069, 0.978560, 1.418200", \
            "0.402418, 0.496878, 0.649540, 1.072340, 1.511760", \
            "0.617800, 0.712310, 0.864810, 1.287240, 1.728140", \
            "0.759410, 0.854110, 1.006590, 1.429190, 1.869550" \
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
            "0.027407, 0.131689, 0.333948, 0.900200, 1.490660", \
            "0.027411, 0.131763, 0.334155, 0.900300, 1.490630", \
            "0.027444, 0.131661, 0.334250, 0.903670, 1.493890", \
            "0.028070, 0.131750, 0.334000, 0.903100, 1.496040", \
            "0.029210, 0.131940, 0.333860, 0.903470, 1.495100" \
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
            "0.347610, 0.519972, 1.144633" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.242208, 0.502061, 0.920144" \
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
            "0.126892, -0.033593, -0.227336", \
            "0.320878, 0.159700, 0.312703", \
            "0.712701, 0.549934, 0.354843" \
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
            "0.269138, 0.186183, 0.153206", \
            "0.481307, 0.417946, 0.358416", \
            "1.102636, 0.928617, 0.910538" \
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
            "0.067284, 0.227601, 0.433313", \
            "-0.000881, 0.128494, 0.344552", \
            "0.095453, 0.137468, 0.374770" \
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
            "0.098471, 0.002470, 0.016077", \
            "-0.048641, -0.200721, -0.187722", \
            "-0.431169, -0.530211, -0.566263" \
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
            "0.314769, 0.433597, 0.633661, 1.188440, 1.766280", \
            "0.349317, 0.468141, 0.668266, 1.222980, 1.800830", \
            "0.438628, 0.557463, 0.757926, 1.313280, 1.890320", \
            "0.611150, 0.729950, 0.930420, 1.486520, 2.068500", \
            "0.715120, 0.833820, 1.033920, 1.592160, 2.168030" \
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
            "0.030479, 0.179093, 0.461967, 1.255370, 2.082740", \
            "0.030481, 0.179079, 0.462149, 1.255360, 2.082640", \
            "0.030488, 0.179110, 0.463688, 1.258400, 2.084420", \
            "0.030440, 0.179090, 0.463030, 1.261980, 2.101830", \
            "0.030410, 0.179070, 0.463230, 1.260880, 2.090490" \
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
            "0.228415, 0.326262, 0.478679, 0.900710, 1.339610", \
            "0.263415, 0.361165, 0.513541, 0.935630, 1.374710", \
            "0.352371, 0.450033, 0.602630, 1.024800, 1.464300", \
            "0.525090, 0.622960, 0.775330, 1.197600, 1.638920", \
            "0.628910, 0.726960, 0.879310, 1.302500, 1.742670" \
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
            "0.026692, 0.131977, 0.332785, 0.898950, 1.489400", \
            "0.026701, 0.131922, 0.332531, 0.899030, 1.489390", \
            "0.026731, 0.132024, 0.332980, 0.902740, 1.492460", \
            "0.027200, 0.132020, 0.333070, 0.901000, 1.494860", \
            "0.028070, 0.132100, 0.332650, 0.901640, 1.494670" \
          );
        }
      }
    }
  }
  cell (ANQ_GDFF2_1) {
    area : 172.368;
    cell_leakage_power : 99805.665;
    leakage_power () {
      value : 304792.6225;
      when : "!CLK&!SLEEP";
    }
    leakage_power () {
      value : 31538.2475;
      when : "!CLK&SLEEP";
    }
    leakage_power () {
      value : 31793.2275;
      when : "CLK&!SLEEP";
    }
    leakage_power () {
      value : 31098.5625;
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
      capacitance : 0.005392;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.540368, 0.714951, 1.514934" \
          );
        }
        fall_constraint (pulse_width_3) {
          index_1 ( \
            "0.0186, 0.51636, 2.5074" \
          );
          values ( \
            "0.321004, 0.663256, 1.274340" \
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
            "-0.002369, -0.002643, -0.002790, -0.002900, -0.002946" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.002424, 0.002680, 0.002819, 0.002923, 0.002966" \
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
            "0.020797, 0.020566, 0.020505, 0.021693, 0.024021" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.026693, 0.026571, 0.026397, 0.027284, 0.029422" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      capacitance : 0.001363;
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
            "0.006092, -0.167822, -0.437710", \
            "0.210607, 0.036837, -0.236199", \
            "0.677574, 0.481669, 0.187548" \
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
            "0.272610, 0.171497, 0.422228", \
            "0.492276, 0.393907, 0.662082", \
            "1.080368, 0.979456, 1.142132" \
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
            "0.161761, 0.329441, 0.613315", \
            "0.051689, 0.200154, 0.468396", \
            "0.120814, 0.214086, 0.435056" \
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
            "0.155349, 0.322630, 0.563937", \
            "0.086764, 0.229691, 0.453699", \
            "0.055548, 0.136027, 0.272948" \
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
            "0.005629, 0.005604, 0.005585, 0.005861, 0.006415" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.007322, 0.007283, 0.007272, 0.007614, 0.008226" \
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
            "0.000530, 0.000487, 0.000500, 0.000767, 0.001223" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.001891, 0.001837, 0.001853, 0.002105, 0.002535" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.001302;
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
            "0.008812, -0.164644, -0.435386", \
            "0.213724, 0.040890, -0.233605", \
            "0.684358, 0.487154, 0.193612" \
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
            "0.261422, 0.158807, 0.144825", \
            "0.482076, 0.382095, 0.685573", \
            "1.063787, 0.969402, 1.159673" \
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
            "0.162597, 0.328040, 0.612798", \
            "0.047854, 0.199550, 0.478490", \
            "0.093049, 0.185004, 0.420496" \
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
            "0.168891, 0.335824, 0.581624", \
            "0.096213, 0.239877, 0.476243", \
            "0.070797, 0.152303, 0.294591" \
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
            "0.005552, 0.005527, 0.005508, 0.005788, 0.006344" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.007232, 0.007193, 0.007183, 0.007529, 0.008146" \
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
            "0.000585, 0.000544, 0.000555, 0.000816, 0.001266" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.001981, 0.001929, 0.001943, 0.002188, 0.002612" \
          );
        }
      }
    }
    pin (SLEEP) {
      direction : "input";
      clock : true;
      capacitance : 0.005828;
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
            "-0.191967, -0.376507, -0.684379", \
            "-0.296471, -0.466431, -0.736794", \
            "-0.375645, -0.534907, -0.829402" \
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
            "0.333889, 0.507416, 0.810013", \
            "0.564539, 0.734858, 0.995804", \
            "2.161121, 2.306125, 2.468189" \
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
            "-0.150145, -0.241291, -0.406278", \
            "-0.321097, -0.369460, -0.468428", \
            "-0.466108, -0.533341, -0.607972" \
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
            "0.009154, 0.009070, 0.008780, 0.008755, 0.009205" \
          );
        }
        fall_power (passive_power_5) {
          index_1 ( \
            "0.0186, 0.0966, 0.3294, 1.263, 2.5074" \
          );
          values ( \
            "0.013600, 0.013458, 0.013404, 0.013663, 0.014198" \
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
            "0.415610, 0.513153, 0.680925, 1.145320, 1.629270", \
            "0.448872, 0.546416, 0.714083, 1.178610, 1.662540", \
            "0.539435, 0.636951, 0.804795, 1.269960, 1.753840", \
            "0.758810, 0.856290, 1.024180, 1.489460, 1.976740", \
            "0.911610, 1.008890, 1.176810, 1.642770, 2.126370" \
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
            "0.032099, 0.154413, 0.392523, 1.057030, 1.750540", \
            "0.032096, 0.154424, 0.392532, 1.057100, 1.750480", \
            "0.032102, 0.154634, 0.393464, 1.061530, 1.753230", \
            "0.032070, 0.154340, 0.393360, 1.060040, 1.760630", \
            "0.032040, 0.154580, 0.393670, 1.059870, 1.756230" \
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
            "0.347308, 0.439889, 0.593581, 1.017040, 1.456860", \
            "0.381389, 0.473833, 0.627238, 1.050510, 1.490330", \
            "0.473680, 0.565779, 0.718760, 1.142280, 1.582030", \
            "0.696170, 0.788200, 0.940770, 1.363830, 1.805620", \
            "0.854240, 0.946430, 1.098970, 1.521660, 1.962320" \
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
            "0.029888, 0.134294, 0.336857, 0.903040, 1.493530", \
            "0.029898, 0.134210, 0.337002, 0.903210, 1.493600", \
            "0.029940, 0.134289, 0.336740, 0.906040, 1.496080", \
            "0.030410, 0.134370, 0.336460, 0.905840, 1.499330", \
            "0.031190, 0.134610, 0.336870, 0.905080, 1.497660" \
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
            "0.395909, 0.493426, 0.661192, 1.125600, 1.609560", \
            "0.426328, 0.523842, 0.691628, 1.156020, 1.639990", \
            "0.516865, 0.614382, 0.782052, 1.247690, 1.731150", \
            "0.729470, 0.826930, 0.994810, 1.460370, 1.947410", \
            "0.859940, 0.957130, 1.124880, 1.590250, 2.074670" \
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
            "0.032095, 0.154578, 0.392507, 1.057040, 1.750550", \
            "0.032096, 0.154693, 0.392911, 1.057150, 1.750540", \
            "0.032102, 0.154483, 0.393665, 1.060500, 1.752850", \
            "0.032090, 0.154340, 0.392980, 1.061440, 1.761130", \
            "0.032030, 0.154670, 0.392870, 1.059530, 1.756390" \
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
            "0.327454, 0.420120, 0.573820, 0.997380, 1.437230", \
            "0.358690, 0.451214, 0.604642, 1.028000, 1.467860", \
            "0.451379, 0.543505, 0.696520, 1.120000, 1.559850", \
            "0.671870, 0.763990, 0.916560, 1.339490, 1.779840", \
            "0.813340, 0.905750, 1.058320, 1.481240, 1.922850" \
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
            "0.029861, 0.134315, 0.336565, 0.903150, 1.493570", \
            "0.029838, 0.134316, 0.337017, 0.903220, 1.493600", \
            "0.029879, 0.134288, 0.336930, 0.906330, 1.496190", \
            "0.030540, 0.134400, 0.336360, 0.905820, 1.498320", \
            "0.031820, 0.134730, 0.336680, 0.905940, 1.496460" \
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
            "0.397952, 0.496068, 0.663617, 1.128410, 1.612500", \
            "0.431217, 0.529333, 0.696992, 1.161630, 1.645760", \
            "0.521807, 0.619907, 0.787426, 1.252620, 1.736950", \
            "0.741050, 0.839130, 1.006670, 1.471760, 1.959810", \
            "0.893390, 0.991320, 1.158870, 1.624620, 2.108820" \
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
            "0.028003, 0.149786, 0.388512, 1.053030, 1.746430", \
            "0.027999, 0.149943, 0.388678, 1.053020, 1.746420", \
            "0.028005, 0.150095, 0.389412, 1.057560, 1.748800", \
            "0.027990, 0.149890, 0.388240, 1.057090, 1.757260", \
            "0.028020, 0.150030, 0.389230, 1.056210, 1.753120" \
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
            "0.318503, 0.411437, 0.564683, 0.987560, 1.427190", \
            "0.352556, 0.445319, 0.598304, 1.021050, 1.460690", \
            "0.444914, 0.537363, 0.690010, 1.112900, 1.552600", \
            "0.665960, 0.758420, 0.910820, 1.333290, 1.775310", \
            "0.821830, 0.914490, 1.066930, 1.489610, 1.930430" \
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
            "0.025946, 0.130038, 0.333130, 0.899280, 1.489820", \
            "0.025960, 0.130148, 0.333273, 0.899470, 1.489890", \
            "0.025986, 0.130040, 0.333140, 0.902610, 1.493010", \
            "0.026500, 0.130130, 0.332630, 0.901950, 1.495750", \
            "0.027400, 0.130250, 0.333130, 0.902390, 1.493970" \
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
            "0.378153, 0.476240, 0.643784, 1.108600, 1.592700", \
            "0.408577, 0.506674, 0.674199, 1.139010, 1.623090", \
            "0.499201, 0.597289, 0.764945, 1.230560, 1.714430", \
            "0.711760, 0.809820, 0.977390, 1.443150, 1.930010", \
            "0.841620, 0.939470, 1.107020, 1.572520, 2.057300" \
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
            "0.027990, 0.149989, 0.388519, 1.053030, 1.746430", \
            "0.027991, 0.150135, 0.388547, 1.052900, 1.746400", \
            "0.027992, 0.149988, 0.388672, 1.057180, 1.749080", \
            "0.028000, 0.149840, 0.388570, 1.056160, 1.755870", \
            "0.028010, 0.150110, 0.389300, 1.055300, 1.750810" \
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
            "0.298825, 0.391851, 0.545110, 0.968090, 1.407750", \
            "0.330067, 0.422905, 0.575908, 0.998730, 1.438420", \
            "0.422913, 0.515385, 0.668070, 1.091190, 1.530690", \
            "0.641090, 0.733610, 0.886070, 1.308590, 1.749430", \
            "0.779070, 0.872000, 1.024480, 1.446960, 1.888290" \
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
            "0.025901, 0.129982, 0.332851, 0.899420, 1.489880", \
            "0.025887, 0.129997, 0.333249, 0.899500, 1.489900", \
            "0.025909, 0.130035, 0.333270, 0.902270, 1.493030", \
            "0.026670, 0.130240, 0.332750, 0.902100, 1.494460", \
            "0.028120, 0.130350, 0.332920, 0.901790, 1.493690" \
          );
        }
      }
    }
  }
}
