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
    area : 68.9472;
    cell_leakage_power : 2050.5233;
    leakage_power () {
      value : 1893.8100;
      when : "!CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1973.9600;
      when : "!CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 2217.3300;
      when : "!CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 2002.0200;
      when : "!CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2082.1700;
      when : "!CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 2432.7700;
      when : "!CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1895.8300;
      when : "!CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1975.9900;
      when : "!CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1858.6000;
      when : "!CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 1838.0700;
      when : "!CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2337.7300;
      when : "!CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1966.8100;
      when : "!CLK&D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 2022.0300;
      when : "CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2071.3300;
      when : "CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 2003.2200;
      when : "CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 2130.2400;
      when : "CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2179.5400;
      when : "CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 2421.6800;
      when : "CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 2024.0600;
      when : "CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2073.3600;
      when : "CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1644.5000;
      when : "CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 2182.7500;
      when : "CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2232.0500;
      when : "CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 1752.7100;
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
      capacitance : 0.002448;
      rise_capacitance : 0.002447;
      fall_capacitance : 0.002449;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.302817, 1.031090");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.335366, 1.039360");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.010674, 0.010475, 0.010216, 0.010701, 0.011907");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.015368, 0.015170, 0.014956, 0.015406, 0.016580");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002564;
      rise_capacitance : 0.002564;
      fall_capacitance : 0.002564;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.356643, -0.182129", \
            "0.900245, 0.359059" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.292379, 0.036284", \
            "0.790079, 0.531566" \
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
            "-0.205871, 0.255591", \
            "-0.749474, -0.283182" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.250362, -0.006346", \
            "-0.745645, -0.499214" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.004432, 0.004289, 0.004244, 0.004870, 0.005987");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.007451, 0.007313, 0.007275, 0.007902, 0.009028");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003379;
      rise_capacitance : 0.003384;
      fall_capacitance : 0.003375;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.280021, -0.067526", \
            "0.855390, 0.584797" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.225644, -0.011131", \
            "0.911293, 0.515561" \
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
            "-0.186097, 0.258807", \
            "-0.734177, -0.190575" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.200928, 0.258114", \
            "-0.754694, -0.466692" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.009267, 0.009128, 0.009092, 0.009665, 0.010874");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.013238, 0.013063, 0.013034, 0.013650, 0.014867");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.007071;
      rise_capacitance : 0.007067;
      fall_capacitance : 0.007075;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.112977, -0.690406", \
            "0.457200, -0.117812" \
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
            "0.122864, 0.695458", \
            "-0.449736, 0.125275" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.427093, 1.463130");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.000616, -0.000750, -0.000849, -0.000692, -0.000231");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.007887, 0.007729, 0.007660, 0.007935, 0.008475");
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
            "0.383525, 0.592113, 0.877014, 1.625490, 2.403320", \
            "0.419054, 0.627590, 0.912514, 1.660980, 2.438780", \
            "0.519133, 0.727598, 1.012540, 1.761030, 2.538890", \
            "0.768353, 0.976778, 1.261710, 2.010180, 2.788030", \
            "0.968280, 1.176660, 1.461640, 2.210070, 2.987960" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.071251, 0.280461, 0.643594, 1.694890, 2.804840", \
            "0.071247, 0.280448, 0.643599, 1.694880, 2.804910", \
            "0.071262, 0.280436, 0.643536, 1.694890, 2.804910", \
            "0.071233, 0.280352, 0.643619, 1.694880, 2.804910", \
            "0.071166, 0.280592, 0.643643, 1.694690, 2.804840" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.305801, 0.494371, 0.705171, 1.206770, 1.722720", \
            "0.341623, 0.530198, 0.741048, 1.242570, 1.758490", \
            "0.441323, 0.629795, 0.840637, 1.342170, 1.858130", \
            "0.692271, 0.880208, 1.091030, 1.592840, 2.108960", \
            "0.899755, 1.089890, 1.300980, 1.802800, 2.318940" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.073872, 0.227776, 0.440125, 1.075510, 1.765450", \
            "0.073778, 0.227660, 0.440140, 1.075520, 1.765360", \
            "0.073931, 0.227617, 0.440140, 1.075490, 1.765450", \
            "0.075521, 0.228016, 0.440503, 1.075740, 1.765390", \
            "0.082238, 0.229530, 0.440884, 1.075710, 1.765510" \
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
            "0.351933, 0.547790, 0.751440, 1.251480, 1.768040", \
            "0.383879, 0.579785, 0.783590, 1.283260, 1.799900", \
            "0.483427, 0.666936, 0.870666, 1.369510, 1.886310", \
            "0.848960, 1.036740, 1.235140, 1.733390, 2.249850", \
            "1.166420, 1.369780, 1.570380, 2.069350, 2.585730" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.084168, 0.228875, 0.437623, 1.073300, 1.762390", \
            "0.084028, 0.228877, 0.437847, 1.073310, 1.762420", \
            "0.084197, 0.228782, 0.437870, 1.073280, 1.762370", \
            "0.104087, 0.242298, 0.441216, 1.073310, 1.762340", \
            "0.138977, 0.276044, 0.455368, 1.075790, 1.763350" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.023015, 0.023101, 0.023307, 0.023428, 0.023445", \
            "0.022816, 0.022897, 0.023106, 0.023223, 0.023240", \
            "0.022578, 0.022652, 0.022866, 0.022986, 0.023008", \
            "0.023189, 0.023274, 0.023479, 0.023598, 0.023621", \
            "0.024521, 0.024588, 0.024822, 0.024927, 0.024950" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.021040, 0.021276, 0.021367, 0.021431, 0.021463", \
            "0.020834, 0.021076, 0.021165, 0.021230, 0.021253", \
            "0.020504, 0.020732, 0.020827, 0.020889, 0.020917", \
            "0.020915, 0.021079, 0.021184, 0.021260, 0.021293", \
            "0.022129, 0.022239, 0.022343, 0.022436, 0.022458" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.022301, 0.022466, 0.022571, 0.022669, 0.022715", \
            "0.022162, 0.022319, 0.022431, 0.022526, 0.022569", \
            "0.022001, 0.022138, 0.022256, 0.022361, 0.022406", \
            "0.021970, 0.021913, 0.022014, 0.022140, 0.022193", \
            "0.022652, 0.022368, 0.022399, 0.022504, 0.022560" \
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
      capacitance : 0.004978;
      rise_capacitance : 0.004975;
      fall_capacitance : 0.004981;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.240678, 0.877352");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.696361, 1.724880");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.016931, 0.016480, 0.016165, 0.017172, 0.019365");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.022991, 0.022738, 0.022795, 0.023544, 0.025028");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002122;
      rise_capacitance : 0.002117;
      fall_capacitance : 0.002127;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.482698, 0.241113", \
            "1.072220, 0.830619" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.359115, 0.211740", \
            "0.854402, 0.690112" \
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
            "-0.475284, -0.236096", \
            "-1.057540, -0.815938" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.302266, -0.164557", \
            "-0.797553, -0.635679" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.007965, 0.007870, 0.007787, 0.008312, 0.009370");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.012161, 0.012050, 0.011922, 0.012140, 0.012950");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003602;
      rise_capacitance : 0.003603;
      fall_capacitance : 0.003602;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.465397, 0.241403", \
            "1.013850, 0.774665" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.544491, 0.302900", \
            "1.054280, 0.812679" \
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
            "-0.383832, -0.223762", \
            "-0.777641, -0.630263" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.334398, -0.191857", \
            "-0.803107, -0.643651" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.008088, 0.007905, 0.007825, 0.008569, 0.010164");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.014786, 0.014611, 0.014587, 0.015265, 0.016743");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.010852;
      rise_capacitance : 0.010836;
      fall_capacitance : 0.010869;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.272606, 0.093825", \
            "0.775141, 0.545620" \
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
            "-0.262719, -0.079101", \
            "-0.765251, -0.533313" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.261391, 1.354830");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.005061, -0.005071, -0.005059, -0.005050, -0.005042");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.005104, 0.005032, 0.005000, 0.004958, 0.004944");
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
            "0.505481, 0.626986, 0.808142, 1.305310, 1.822880", \
            "0.540448, 0.661951, 0.843084, 1.340270, 1.857880", \
            "0.631108, 0.752624, 0.933800, 1.430980, 1.948600", \
            "0.842141, 0.963656, 1.144690, 1.641850, 2.159560", \
            "1.029100, 1.150680, 1.331760, 1.828950, 2.346560" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.040753, 0.169020, 0.419353, 1.128540, 1.869340", \
            "0.040747, 0.169032, 0.419461, 1.128550, 1.869340", \
            "0.040724, 0.169171, 0.418921, 1.128310, 1.869350", \
            "0.040696, 0.168694, 0.418614, 1.128460, 1.869400", \
            "0.040670, 0.169221, 0.418936, 1.128400, 1.869300" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.352690, 0.458368, 0.617999, 1.042150, 1.481760", \
            "0.387641, 0.493247, 0.652968, 1.077100, 1.516740", \
            "0.478316, 0.583921, 0.743614, 1.167730, 1.607350", \
            "0.689276, 0.794909, 0.954582, 1.378710, 1.818280", \
            "0.877453, 0.983108, 1.142740, 1.566920, 2.006520" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.032785, 0.140856, 0.341308, 0.900622, 1.488970", \
            "0.032757, 0.140814, 0.341383, 0.900687, 1.488940", \
            "0.032768, 0.140854, 0.341383, 0.900675, 1.488960", \
            "0.032791, 0.140857, 0.341099, 0.900575, 1.489110", \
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
            "0.177686, 0.300475, 0.464795, 0.888857, 1.328290", \
            "0.211985, 0.334739, 0.499209, 0.923239, 1.362740", \
            "0.320683, 0.442897, 0.607172, 1.031400, 1.470900", \
            "0.636046, 0.790113, 0.958215, 1.381210, 1.820570", \
            "0.896295, 1.089140, 1.266640, 1.688410, 2.127360" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.044238, 0.154972, 0.347900, 0.902234, 1.489920", \
            "0.044305, 0.155033, 0.348081, 0.902263, 1.489920", \
            "0.044280, 0.155003, 0.347795, 0.902273, 1.489960", \
            "0.075671, 0.178564, 0.353844, 0.902069, 1.489920", \
            "0.105406, 0.215790, 0.368071, 0.902761, 1.490370" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.036821, 0.037076, 0.037225, 0.037386, 0.037429", \
            "0.036399, 0.036649, 0.036803, 0.036957, 0.037005", \
            "0.036102, 0.036357, 0.036514, 0.036674, 0.036722", \
            "0.037096, 0.037336, 0.037497, 0.037669, 0.037717", \
            "0.039242, 0.039500, 0.039672, 0.039821, 0.039870" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.034767, 0.035102, 0.035227, 0.035329, 0.035384", \
            "0.034331, 0.034672, 0.034788, 0.034894, 0.034940", \
            "0.034021, 0.034360, 0.034488, 0.034583, 0.034623", \
            "0.035010, 0.035327, 0.035451, 0.035537, 0.035581", \
            "0.037177, 0.037494, 0.037609, 0.037694, 0.037729" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.045024, 0.045332, 0.045462, 0.045566, 0.045619", \
            "0.044605, 0.044903, 0.045042, 0.045147, 0.045195", \
            "0.043944, 0.044164, 0.044322, 0.044452, 0.044510", \
            "0.043963, 0.043935, 0.044064, 0.044211, 0.044277", \
            "0.045884, 0.045607, 0.045647, 0.045767, 0.045836" \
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
            "0.592451, 0.734954, 0.920049, 1.417400, 1.935000", \
            "0.627269, 0.770077, 0.955037, 1.452280, 1.969920", \
            "0.718079, 0.860718, 1.045690, 1.543020, 2.060580", \
            "0.929153, 1.071500, 1.256720, 1.753980, 2.271510", \
            "1.117390, 1.260080, 1.444750, 1.942240, 2.459730" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.054718, 0.182018, 0.423911, 1.129170, 1.869810", \
            "0.055209, 0.182468, 0.423904, 1.129180, 1.869900", \
            "0.055120, 0.181887, 0.423930, 1.129010, 1.869850", \
            "0.055141, 0.181873, 0.423881, 1.129080, 1.869910", \
            "0.055251, 0.181793, 0.423802, 1.129170, 1.869860" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.363894, 0.480852, 0.639947, 1.062460, 1.502140", \
            "0.398865, 0.515806, 0.674930, 1.097410, 1.537070", \
            "0.489534, 0.606508, 0.765619, 1.188060, 1.627790", \
            "0.700569, 0.817483, 0.976630, 1.399070, 1.838720", \
            "0.887549, 1.004560, 1.163650, 1.586090, 2.025770" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.038861, 0.146353, 0.339872, 0.898968, 1.488990", \
            "0.038854, 0.146295, 0.339583, 0.898943, 1.489030", \
            "0.038832, 0.146372, 0.339106, 0.898837, 1.489020", \
            "0.038990, 0.146424, 0.339850, 0.898686, 1.488840", \
            "0.038986, 0.146401, 0.339685, 0.898754, 1.489000" \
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
            "0.057345, 0.183133, 0.423597, 1.129220, 1.869960", \
            "0.056818, 0.183196, 0.423785, 1.129220, 1.869930", \
            "0.056933, 0.183285, 0.423825, 1.129210, 1.869920", \
            "0.057486, 0.182673, 0.423521, 1.129190, 1.869940", \
            "0.060324, 0.184100, 0.422805, 1.127140, 1.868560" \
          );
        }
      }
    }
  }
}
