/* Written by iterflop liberty; rebuild with: iterflop liberty slow_1p08V_125C --name iterflop_slow_1p08V_125C --out build/lib/iterflop_slow_1p08V_125C.lib build/char/slow_1p08V_125C/A_dfre_1.lib */
library (iterflop_slow_1p08V_125C) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_leakage_power_density : 0;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (iterflop_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : iterflop_slow_1p08V_125C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (passive_energy_template_5x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (mpw_constraint_template_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  /* A_dfre_1 at slow_1p08V_125C, characterised by iterflop char on build/extracted/A_dfre_1.spice */
  cell (A_dfre_1) {
    area : 65.3184;
    cell_leakage_power : 1582.1071;
    leakage_power () {
      value : 1357.8100;
      when : "!CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1437.9600;
      when : "!CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1681.3300;
      when : "!CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1466.0200;
      when : "!CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1546.1700;
      when : "!CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1896.7700;
      when : "!CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1495.0000;
      when : "!CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1575.1600;
      when : "!CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1457.7700;
      when : "!CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1437.2300;
      when : "!CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1936.8900;
      when : "!CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1565.9800;
      when : "!CLK&D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1486.0300;
      when : "CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1535.3300;
      when : "CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1467.2200;
      when : "CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1594.2400;
      when : "CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1643.5400;
      when : "CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1885.6800;
      when : "CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1623.2200;
      when : "CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1672.5200;
      when : "CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1243.6700;
      when : "CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1781.9200;
      when : "CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1831.2300;
      when : "CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1351.8800;
      when : "CLK&D&DE&RESET_B&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(D&DE)|(IQ&!DE)";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002438;
      rise_capacitance : 0.002435;
      fall_capacitance : 0.002441;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.296899, 0.945891");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.299858, 0.948236");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.009807, 0.009612, 0.009436, 0.010044, 0.011314");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.013719, 0.013520, 0.013383, 0.013947, 0.015169");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001680;
      rise_capacitance : 0.001684;
      fall_capacitance : 0.001676;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.186097, -0.323672", \
            "1.014800, 0.567838" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.134191, -0.066340", \
            "0.909732, 0.723697" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.087229, 0.369396", \
            "-0.647746, -0.324001" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.099588, 0.100938", \
            "-0.657690, -0.592458" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.000894, -0.000904, -0.000902, -0.000902, -0.000901");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.000888, 0.000902, 0.000900, 0.000900, 0.000902");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003205;
      rise_capacitance : 0.003212;
      fall_capacitance : 0.003197;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.228116, -0.051506", \
            "0.825505, 0.588738" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.252833, 0.074047", \
            "0.992026, 0.634564" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.146550, 0.281723", \
            "-0.723340, -0.213561" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.245418, 0.208785", \
            "-0.818125, -0.569172" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.000122, -0.000234, -0.000253, 0.000127, 0.000812");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.004688, 0.004551, 0.004568, 0.004932, 0.005591");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005005;
      rise_capacitance : 0.005005;
      fall_capacitance : 0.005006;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.090732, -0.643992", \
            "0.474618, -0.056904" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.093203, 0.646472", \
            "-0.472148, 0.059375" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.453724, 1.512150");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.002208, -0.002217, -0.002216, -0.002216, -0.002215");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.002211, 0.002217, 0.002214, 0.002206, 0.002206");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.393198, 0.602847, 0.885162, 1.633170, 2.410930", \
            "0.428649, 0.638281, 0.920773, 1.668710, 2.446380", \
            "0.527027, 0.736535, 1.018890, 1.766970, 2.544640", \
            "0.758150, 0.967766, 1.250190, 1.998190, 2.775820", \
            "0.939610, 1.149160, 1.431620, 2.179650, 2.957320" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.074910, 0.276828, 0.639293, 1.692700, 2.802820", \
            "0.074552, 0.277007, 0.639774, 1.692580, 2.802810", \
            "0.075090, 0.276943, 0.639784, 1.692760, 2.802770", \
            "0.075329, 0.277004, 0.639585, 1.692760, 2.802770", \
            "0.075291, 0.276944, 0.639605, 1.692780, 2.802820" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.308983, 0.497746, 0.708002, 1.210370, 1.726240", \
            "0.344478, 0.533247, 0.743545, 1.245910, 1.761780", \
            "0.441068, 0.629501, 0.839825, 1.342190, 1.858100", \
            "0.673692, 0.861848, 1.072300, 1.575000, 2.091040", \
            "0.863045, 1.053120, 1.263980, 1.766790, 2.282840" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.075176, 0.222027, 0.436998, 1.072360, 1.761440", \
            "0.075214, 0.222088, 0.436798, 1.072360, 1.761430", \
            "0.075281, 0.221986, 0.437051, 1.072370, 1.761430", \
            "0.075672, 0.222298, 0.436629, 1.072310, 1.761430", \
            "0.080239, 0.223725, 0.437469, 1.072340, 1.761420" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.372110, 0.567821, 0.772045, 1.271130, 1.787650", \
            "0.404724, 0.600311, 0.804738, 1.303900, 1.820480", \
            "0.492174, 0.687718, 0.892218, 1.391640, 1.908370", \
            "0.854849, 1.041170, 1.253980, 1.757720, 2.274170", \
            "1.175550, 1.375860, 1.591790, 2.096290, 2.612420" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.083288, 0.224493, 0.438897, 1.071740, 1.759610", \
            "0.083268, 0.224422, 0.438722, 1.071240, 1.759160", \
            "0.083103, 0.224167, 0.438650, 1.071050, 1.759060", \
            "0.100171, 0.233715, 0.439253, 1.071030, 1.758960", \
            "0.129964, 0.259114, 0.444771, 1.071970, 1.758860" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.023549, 0.023536, 0.023711, 0.023794, 0.023797", \
            "0.023342, 0.023331, 0.023502, 0.023587, 0.023593", \
            "0.023162, 0.023167, 0.023329, 0.023414, 0.023422", \
            "0.023860, 0.023857, 0.024030, 0.024113, 0.024125", \
            "0.025224, 0.025208, 0.025410, 0.025477, 0.025488" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.019067, 0.019282, 0.019359, 0.019420, 0.019451", \
            "0.018862, 0.019074, 0.019153, 0.019217, 0.019238", \
            "0.018601, 0.018799, 0.018889, 0.018947, 0.018972", \
            "0.019107, 0.019258, 0.019358, 0.019421, 0.019452", \
            "0.020384, 0.020483, 0.020572, 0.020651, 0.020683" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.019348, 0.019437, 0.019510, 0.019586, 0.019625", \
            "0.019290, 0.019377, 0.019448, 0.019525, 0.019561", \
            "0.019196, 0.019262, 0.019343, 0.019427, 0.019463", \
            "0.019048, 0.018959, 0.019016, 0.019112, 0.019154", \
            "0.019485, 0.019195, 0.019193, 0.019266, 0.019309" \
          );
        }
      }
    }
  }
}
