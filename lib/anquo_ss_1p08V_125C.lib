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
}
