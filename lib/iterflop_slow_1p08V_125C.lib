/* Written by iterflop liberty; rebuild with: iterflop liberty slow_1p08V_125C --name iterflop_slow_1p08V_125C --out build/lib/iterflop_slow_1p08V_125C.lib build/char/slow_1p08V_125C/A_dfre_1.lib build/char/slow_1p08V_125C/B_dfre_1.lib */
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
          values ("0.009807, 0.009612, 0.009436, 0.010044, 0.011313");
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
            "0.074910, 0.276828, 0.639291, 1.692700, 2.802820", \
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
            "0.309060, 0.497751, 0.707931, 1.210340, 1.726240", \
            "0.344520, 0.533274, 0.743551, 1.245890, 1.761790", \
            "0.441068, 0.629453, 0.839825, 1.342190, 1.858100", \
            "0.673692, 0.861848, 1.072300, 1.575000, 2.091040", \
            "0.863045, 1.053120, 1.263980, 1.766790, 2.282840" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.075190, 0.222083, 0.437209, 1.072350, 1.761490", \
            "0.075353, 0.222010, 0.436992, 1.072360, 1.761430", \
            "0.075281, 0.221990, 0.437051, 1.072370, 1.761430", \
            "0.075672, 0.222298, 0.436629, 1.072310, 1.761430", \
            "0.080239, 0.223724, 0.437469, 1.072340, 1.761420" \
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
            "0.854954, 1.041170, 1.253980, 1.757720, 2.274170", \
            "1.175600, 1.375860, 1.591790, 2.096290, 2.612420" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.083288, 0.224493, 0.439119, 1.071740, 1.759520", \
            "0.082965, 0.224422, 0.438722, 1.071240, 1.759160", \
            "0.083163, 0.224166, 0.438652, 1.071050, 1.759060", \
            "0.100420, 0.233715, 0.439253, 1.071030, 1.758960", \
            "0.129966, 0.259114, 0.444771, 1.071970, 1.758860" \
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
            "0.023162, 0.023167, 0.023327, 0.023414, 0.023422", \
            "0.023860, 0.023857, 0.024030, 0.024113, 0.024124", \
            "0.025224, 0.025208, 0.025410, 0.025477, 0.025488" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.019071, 0.019283, 0.019360, 0.019418, 0.019450", \
            "0.018861, 0.019075, 0.019160, 0.019213, 0.019239", \
            "0.018601, 0.018804, 0.018889, 0.018947, 0.018972", \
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
            "0.019348, 0.019438, 0.019510, 0.019586, 0.019626", \
            "0.019289, 0.019377, 0.019448, 0.019525, 0.019561", \
            "0.019193, 0.019262, 0.019343, 0.019427, 0.019463", \
            "0.019049, 0.018959, 0.019016, 0.019112, 0.019154", \
            "0.019486, 0.019196, 0.019193, 0.019266, 0.019309" \
          );
        }
      }
    }
  }
  /* B_dfre_1 at slow_1p08V_125C, characterised by iterflop char on build/extracted/B_dfre_1.spice */
  cell (B_dfre_1) {
    area : 101.6064;
    cell_leakage_power : 3680.0846;
    leakage_power () {
      value : 3083.6600;
      when : "!CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3291.3700;
      when : "!CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 4207.0500;
      when : "!CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 3191.8600;
      when : "!CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3399.5700;
      when : "!CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 3579.8100;
      when : "!CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 3130.7600;
      when : "!CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3338.4700;
      when : "!CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 4206.2300;
      when : "!CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 3577.1300;
      when : "!CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 4372.8000;
      when : "!CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 4494.2700;
      when : "!CLK&D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 3126.3600;
      when : "CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3315.3300;
      when : "CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 4236.6500;
      when : "CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 3234.5700;
      when : "CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3423.5400;
      when : "CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 3964.3400;
      when : "CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 3173.4700;
      when : "CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3362.4300;
      when : "CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 4235.8400;
      when : "CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 3810.8100;
      when : "CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 4041.8300;
      when : "CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 4523.8800;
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
      capacitance : 0.004987;
      rise_capacitance : 0.004989;
      fall_capacitance : 0.004986;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.243637, 0.879612");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.696361, 1.724880");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.016899, 0.016459, 0.016154, 0.017131, 0.019305");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.023540, 0.023279, 0.023332, 0.024075, 0.025550");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001460;
      rise_capacitance : 0.001420;
      fall_capacitance : 0.001500;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.485170, 0.241155", \
            "1.074680, 0.833078" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.361587, 0.214216", \
            "0.854457, 0.692586" \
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
            "-0.475284, -0.236104", \
            "-1.055130, -0.815945" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.304738, -0.167027", \
            "-0.797606, -0.638150" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.001072, -0.001082, -0.001087, -0.001101, -0.001128");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.001296, 0.001309, 0.001313, 0.001310, 0.001312");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003279;
      rise_capacitance : 0.003302;
      fall_capacitance : 0.003255;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.465397, 0.243819", \
            "1.011430, 0.772245" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.549434, 0.305420", \
            "1.056800, 0.815199" \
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
            "-0.386303, -0.223757", \
            "-0.777695, -0.632736" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.336870, -0.194325", \
            "-0.803161, -0.646119" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.000235, 0.000123, 0.000124, 0.000518, 0.001226");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.003819, 0.003691, 0.003712, 0.004091, 0.004770");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.010854;
      rise_capacitance : 0.010861;
      fall_capacitance : 0.010847;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.267663, 0.081629", \
            "0.767777, 0.540673" \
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
            "-0.265191, -0.079159", \
            "-0.765306, -0.538203" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.258432, 1.354490");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.005077, -0.005083, -0.005070, -0.005074, -0.005072");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.005089, 0.005026, 0.004999, 0.004969, 0.004962");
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
            "0.505529, 0.627038, 0.808128, 1.305320, 1.822960", \
            "0.540493, 0.661956, 0.843058, 1.340290, 1.857850", \
            "0.631161, 0.752673, 0.933786, 1.430940, 1.948570", \
            "0.842145, 0.963675, 1.144670, 1.641850, 2.159550", \
            "1.029180, 1.150700, 1.331820, 1.828970, 2.346570" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.040665, 0.169019, 0.419365, 1.128550, 1.869340", \
            "0.040956, 0.169031, 0.419478, 1.128560, 1.869340", \
            "0.040697, 0.169124, 0.419426, 1.128550, 1.869340", \
            "0.040696, 0.168693, 0.418597, 1.128460, 1.869400", \
            "0.040678, 0.169162, 0.418876, 1.128390, 1.869240" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.352703, 0.458368, 0.617976, 1.042130, 1.481790", \
            "0.387642, 0.493247, 0.652931, 1.077130, 1.516690", \
            "0.478294, 0.583920, 0.743592, 1.167750, 1.607360", \
            "0.689276, 0.794910, 0.954576, 1.378710, 1.818250", \
            "0.877453, 0.983108, 1.142740, 1.566920, 2.006520" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.032791, 0.140856, 0.341254, 0.900791, 1.488970", \
            "0.032762, 0.140813, 0.341384, 0.900817, 1.488910", \
            "0.032728, 0.140854, 0.341369, 0.900856, 1.488960", \
            "0.032791, 0.140858, 0.341246, 0.900574, 1.489000", \
            "0.032855, 0.140862, 0.341279, 0.900862, 1.488940" \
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
            "0.177686, 0.300447, 0.464698, 0.888788, 1.328290", \
            "0.211985, 0.334739, 0.499012, 0.923239, 1.362740", \
            "0.320671, 0.442841, 0.607043, 1.031340, 1.470890", \
            "0.636046, 0.790030, 0.958064, 1.381200, 1.820570", \
            "0.896295, 1.089100, 1.266510, 1.688410, 2.127360" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.044238, 0.154877, 0.347819, 0.902234, 1.489760", \
            "0.044270, 0.154960, 0.347945, 0.902263, 1.489760", \
            "0.044270, 0.154984, 0.347663, 0.902273, 1.489670", \
            "0.075671, 0.178564, 0.353775, 0.902069, 1.489730", \
            "0.105248, 0.215786, 0.367821, 0.902761, 1.490180" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.036823, 0.037075, 0.037225, 0.037388, 0.037428", \
            "0.036396, 0.036650, 0.036802, 0.036957, 0.037003", \
            "0.036097, 0.036355, 0.036516, 0.036670, 0.036719", \
            "0.037095, 0.037337, 0.037497, 0.037668, 0.037719", \
            "0.039246, 0.039500, 0.039679, 0.039819, 0.039873" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.035937, 0.036269, 0.036388, 0.036495, 0.036553", \
            "0.035498, 0.035838, 0.035952, 0.036062, 0.036100", \
            "0.035187, 0.035526, 0.035647, 0.035751, 0.035788", \
            "0.036176, 0.036494, 0.036612, 0.036703, 0.036748", \
            "0.038344, 0.038660, 0.038775, 0.038861, 0.038896" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.051698, 0.052005, 0.052160, 0.052277, 0.052343", \
            "0.051262, 0.051566, 0.051725, 0.051849, 0.051904", \
            "0.050646, 0.050869, 0.051055, 0.051194, 0.051267", \
            "0.050804, 0.050781, 0.050936, 0.051095, 0.051172", \
            "0.052599, 0.052321, 0.052377, 0.052500, 0.052574" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.592359, 0.735129, 0.920079, 1.417400, 1.934930", \
            "0.627269, 0.770070, 0.954888, 1.452320, 1.969900", \
            "0.718019, 0.860717, 1.045690, 1.542930, 2.060600", \
            "0.929153, 1.071660, 1.256700, 1.753990, 2.271510", \
            "1.117390, 1.260080, 1.444750, 1.942240, 2.459730" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.055243, 0.182110, 0.423907, 1.129160, 1.869690", \
            "0.055202, 0.181898, 0.423772, 1.129070, 1.869700", \
            "0.055209, 0.181875, 0.423937, 1.129070, 1.869830", \
            "0.055141, 0.182057, 0.423900, 1.129070, 1.869910", \
            "0.055251, 0.181793, 0.423802, 1.129170, 1.869860" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.363953, 0.480879, 0.639957, 1.062460, 1.502150", \
            "0.398843, 0.515822, 0.674954, 1.097420, 1.537090", \
            "0.489552, 0.606496, 0.765635, 1.188070, 1.627760", \
            "0.700573, 0.817499, 0.976591, 1.399080, 1.838730", \
            "0.887569, 1.004560, 1.163690, 1.586160, 2.025860" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.038936, 0.146388, 0.339719, 0.898873, 1.489030", \
            "0.039046, 0.146369, 0.339711, 0.898972, 1.489020", \
            "0.039030, 0.146359, 0.339704, 0.898808, 1.489020", \
            "0.038990, 0.146319, 0.339691, 0.898694, 1.488980", \
            "0.039103, 0.146401, 0.339680, 0.898754, 1.489000" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_rise (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.441848, 0.589058, 0.768829, 1.265980, 1.783390", \
            "0.475748, 0.622951, 0.802706, 1.299870, 1.817280", \
            "0.578397, 0.725507, 0.905207, 1.402320, 1.919750", \
            "0.915890, 1.062560, 1.241240, 1.738880, 2.256350", \
            "1.223250, 1.372530, 1.551020, 2.047010, 2.564390" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.057345, 0.180398, 0.417610, 1.128760, 1.869820", \
            "0.056818, 0.180440, 0.417906, 1.129060, 1.869930", \
            "0.056933, 0.180453, 0.418249, 1.129040, 1.869820", \
            "0.057486, 0.179964, 0.418152, 1.128960, 1.869870", \
            "0.060324, 0.180841, 0.417305, 1.127140, 1.868560" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.034770, 0.034953, 0.035093, 0.035218, 0.035243", \
            "0.034331, 0.034520, 0.034664, 0.034783, 0.034798", \
            "0.034021, 0.034208, 0.034353, 0.034459, 0.034487", \
            "0.035010, 0.035159, 0.035293, 0.035410, 0.035428", \
            "0.037177, 0.037350, 0.037509, 0.037583, 0.037595" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.037989, 0.038297, 0.038388, 0.038474, 0.038502", \
            "0.037562, 0.037874, 0.037965, 0.038041, 0.038074", \
            "0.037263, 0.037577, 0.037679, 0.037756, 0.037792", \
            "0.038262, 0.038579, 0.038679, 0.038766, 0.038802", \
            "0.040412, 0.040722, 0.040825, 0.040911, 0.040946" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.051291, 0.051379, 0.051474, 0.051658, 0.051698", \
            "0.050832, 0.050912, 0.051015, 0.051205, 0.051239", \
            "0.050113, 0.050180, 0.050296, 0.050479, 0.050515", \
            "0.050098, 0.050137, 0.050261, 0.050476, 0.050509", \
            "0.052105, 0.052104, 0.052247, 0.052413, 0.052469" \
          );
        }
      }
    }
  }
}
