/* Written by iterflop liberty; rebuild with: iterflop liberty typ_1p20V_25C --name iterflop_typ_1p20V_25C --out build/lib/iterflop_typ_1p20V_25C.lib build/char/typ_1p20V_25C/A_dfre_1.lib build/char/typ_1p20V_25C/B_dfre_1.lib */
library (iterflop_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (iterflop_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : iterflop_typ_1p20V_25C;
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
  /* A_dfre_1 at typ_1p20V_25C, characterised by iterflop char on build/extracted/A_dfre_1.spice */
  cell (A_dfre_1) {
    area : 65.3184;
    cell_leakage_power : 319.8719;
    leakage_power () {
      value : 268.0720;
      when : "!CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 291.0300;
      when : "!CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 337.5810;
      when : "!CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 287.7470;
      when : "!CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 310.7040;
      when : "!CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 365.7410;
      when : "!CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 300.5370;
      when : "!CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 323.4950;
      when : "!CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 305.2560;
      when : "!CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 312.7000;
      when : "!CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 399.4730;
      when : "!CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 324.9300;
      when : "!CLK&D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 280.6610;
      when : "CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 298.4970;
      when : "CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 314.3980;
      when : "CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 300.3350;
      when : "CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 318.1710;
      when : "CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 371.4740;
      when : "CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 313.1260;
      when : "CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 330.9620;
      when : "CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 282.0750;
      when : "CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 360.1880;
      when : "CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 378.0240;
      when : "CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 301.7490;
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
      capacitance : 0.002526;
      rise_capacitance : 0.002528;
      fall_capacitance : 0.002525;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.178803, 0.637755");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.186273, 0.668003");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.012029, 0.011700, 0.011786, 0.013826, 0.017343");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.017007, 0.016743, 0.016873, 0.018938, 0.022465");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001645;
      rise_capacitance : 0.001648;
      fall_capacitance : 0.001643;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.109891, -0.244313", \
            "0.682832, 0.398581" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.077365, -0.055872", \
            "0.619222, 0.517069" \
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
            "-0.049844, 0.267721", \
            "-0.371842, -0.207509" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.057350, 0.071447", \
            "-0.392677, -0.420438" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.001082, -0.001089, -0.001087, -0.001088, -0.001087");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.001076, 0.001086, 0.001086, 0.001085, 0.001086");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003299;
      rise_capacitance : 0.003301;
      fall_capacitance : 0.003296;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.138664, -0.045871", \
            "0.540393, 0.394937" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.151174, 0.035698", \
            "0.701486, 0.444305" \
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
            "-0.086122, 0.216790", \
            "-0.462745, -0.107435" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.146170, 0.168058", \
            "-0.559642, -0.430421" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.000236, -0.000364, -0.000234, 0.000969, 0.002914");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.005783, 0.005654, 0.005844, 0.007056, 0.008983");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005107;
      rise_capacitance : 0.005106;
      fall_capacitance : 0.005108;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.056489, -0.438452", \
            "0.349900, -0.025399" \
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
            "0.057740, 0.439701", \
            "-0.348649, 0.026649" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.283393, 1.073280");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.002786, -0.002797, -0.002792, -0.002798, -0.002797");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.002790, 0.002792, 0.002789, 0.002786, 0.002783");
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
            "0.238949, 0.370266, 0.550091, 1.028130, 1.524930", \
            "0.273208, 0.404475, 0.584368, 1.062390, 1.559210", \
            "0.350768, 0.482084, 0.661936, 1.139960, 1.636720", \
            "0.506942, 0.638272, 0.818161, 1.296120, 1.792900", \
            "0.621149, 0.752356, 0.932279, 1.410270, 1.907030" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.045574, 0.176380, 0.412726, 1.094320, 1.811950", \
            "0.045597, 0.176331, 0.412543, 1.094320, 1.811760", \
            "0.045559, 0.176382, 0.412792, 1.094320, 1.811940", \
            "0.045543, 0.176354, 0.412154, 1.094300, 1.811860", \
            "0.045352, 0.176314, 0.412676, 1.094320, 1.811950" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.190555, 0.307072, 0.435519, 0.737063, 1.044780", \
            "0.224516, 0.340922, 0.469344, 0.770926, 1.078650", \
            "0.300918, 0.417189, 0.545615, 0.847223, 1.154920", \
            "0.461291, 0.577759, 0.706343, 1.008100, 1.315850", \
            "0.582904, 0.703275, 0.832481, 1.134350, 1.442120" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.045356, 0.136650, 0.266610, 0.647467, 1.060090", \
            "0.045478, 0.136655, 0.266601, 0.647467, 1.060050", \
            "0.045088, 0.136762, 0.267229, 0.647437, 1.060090", \
            "0.047036, 0.137211, 0.266673, 0.647372, 1.059930", \
            "0.052678, 0.139695, 0.267468, 0.647579, 1.060310" \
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
            "0.231527, 0.352697, 0.476718, 0.774990, 1.082910", \
            "0.260350, 0.381612, 0.505730, 0.804042, 1.112130", \
            "0.347646, 0.459536, 0.587593, 0.889557, 1.197520", \
            "0.620903, 0.741855, 0.872802, 1.174600, 1.482450", \
            "0.835988, 0.965645, 1.098190, 1.400390, 1.708260" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.051408, 0.138029, 0.267364, 0.646040, 1.058680", \
            "0.051372, 0.138196, 0.267099, 0.646276, 1.058380", \
            "0.051809, 0.137877, 0.266866, 0.645871, 1.058480", \
            "0.074611, 0.153603, 0.269854, 0.645677, 1.058350", \
            "0.098571, 0.172560, 0.273202, 0.646862, 1.058680" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.029067, 0.028994, 0.029106, 0.028989, 0.028353", \
            "0.028720, 0.028635, 0.028763, 0.028635, 0.028016", \
            "0.028825, 0.028748, 0.028872, 0.028792, 0.028164", \
            "0.031025, 0.030969, 0.031091, 0.031144, 0.030713", \
            "0.034719, 0.034629, 0.034762, 0.034929, 0.034714" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.023528, 0.023750, 0.023853, 0.023913, 0.023939", \
            "0.023149, 0.023372, 0.023468, 0.023531, 0.023558", \
            "0.023106, 0.023312, 0.023413, 0.023489, 0.023513", \
            "0.025098, 0.025207, 0.025317, 0.025400, 0.025431", \
            "0.028763, 0.028769, 0.028873, 0.028952, 0.028991" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.024022, 0.024061, 0.024137, 0.024213, 0.024248", \
            "0.023936, 0.023972, 0.024048, 0.024129, 0.024164", \
            "0.023756, 0.023733, 0.023814, 0.023909, 0.023952", \
            "0.024369, 0.023937, 0.023922, 0.023994, 0.024030", \
            "0.026170, 0.025349, 0.025198, 0.025189, 0.025213" \
          );
        }
      }
    }
  }
  /* B_dfre_1 at typ_1p20V_25C, characterised by iterflop char on build/extracted/B_dfre_1.spice */
  cell (B_dfre_1) {
    area : 101.6064;
    cell_leakage_power : 859.4237;
    leakage_power () {
      value : 729.0590;
      when : "!CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 855.4000;
      when : "!CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 995.7340;
      when : "!CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 748.7330;
      when : "!CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 875.0740;
      when : "!CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 887.1760;
      when : "!CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 725.3600;
      when : "!CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 851.7010;
      when : "!CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 999.0160;
      when : "!CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 713.9800;
      when : "!CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 964.0490;
      when : "!CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 994.2060;
      when : "!CLK&D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 732.1220;
      when : "CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 831.4430;
      when : "CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 993.1030;
      when : "CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 751.7960;
      when : "CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 851.1170;
      when : "CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 960.1100;
      when : "CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 728.4230;
      when : "CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 827.7440;
      when : "CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 996.3850;
      when : "CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 758.3360;
      when : "CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 864.5270;
      when : "CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 991.5750;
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
      capacitance : 0.005166;
      rise_capacitance : 0.005166;
      fall_capacitance : 0.005165;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.148920, 0.663110");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.426831, 1.294760");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.020752, 0.020112, 0.020194, 0.023727, 0.029616");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.029340, 0.029098, 0.029497, 0.031985, 0.036643");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001500;
      rise_capacitance : 0.001463;
      fall_capacitance : 0.001537;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.292534, 0.190384", \
            "0.720017, 0.616758" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.219977, 0.185559", \
            "0.568630, 0.516444" \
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
            "-0.288781, -0.186635", \
            "-0.710715, -0.607455" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.184950, -0.154974", \
            "-0.528051, -0.476975" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.001404, -0.001416, -0.001425, -0.001462, -0.001520");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.001657, 0.001671, 0.001678, 0.001675, 0.001676");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003401;
      rise_capacitance : 0.003431;
      fall_capacitance : 0.003372;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.282526, 0.201963", \
            "0.664491, 0.561227" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.333816, 0.229453", \
            "0.703567, 0.600307" \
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
            "-0.236240, -0.179130", \
            "-0.483849, -0.447207" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.204966, -0.172770", \
            "-0.533634, -0.484776" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.000197, 0.000081, 0.000233, 0.001476, 0.003453");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.004748, 0.004648, 0.004854, 0.006095, 0.008048");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.011136;
      rise_capacitance : 0.011132;
      fall_capacitance : 0.011140;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.163684, 0.105944", \
            "0.507892, 0.407960" \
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
            "-0.162433, -0.104693", \
            "-0.507749, -0.407818" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.163862, 1.005120");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.006376, -0.006379, -0.006373, -0.006381, -0.006384");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.006404, 0.006324, 0.006303, 0.006270, 0.006258");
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
            "0.314872, 0.392415, 0.508217, 0.825563, 1.155790", \
            "0.348079, 0.425604, 0.541413, 0.858748, 1.189050", \
            "0.415571, 0.493116, 0.608864, 0.926364, 1.256580", \
            "0.567240, 0.644666, 0.760511, 1.077720, 1.408160", \
            "0.706896, 0.784436, 0.899957, 1.217540, 1.547890" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.025527, 0.109005, 0.271786, 0.730415, 1.209150", \
            "0.025482, 0.109130, 0.271804, 0.730419, 1.209410", \
            "0.025613, 0.109137, 0.272279, 0.729944, 1.209370", \
            "0.025552, 0.108733, 0.272349, 0.729974, 1.209410", \
            "0.025622, 0.109416, 0.271637, 0.730403, 1.209330" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.219118, 0.284386, 0.380248, 0.634025, 0.896935", \
            "0.252309, 0.317575, 0.413444, 0.667215, 0.930067", \
            "0.319838, 0.385116, 0.480981, 0.734714, 0.997647", \
            "0.471834, 0.537083, 0.632965, 0.886750, 1.149630", \
            "0.612260, 0.677578, 0.773438, 1.027330, 1.290100" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.020422, 0.085889, 0.206202, 0.543877, 0.898471", \
            "0.020458, 0.085909, 0.206189, 0.544045, 0.898163", \
            "0.020461, 0.085908, 0.206196, 0.543565, 0.898050", \
            "0.020488, 0.085939, 0.206158, 0.543689, 0.898442", \
            "0.020520, 0.085919, 0.206203, 0.544117, 0.898111" \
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
            "0.113741, 0.190077, 0.288960, 0.542848, 0.805645", \
            "0.147250, 0.223531, 0.322441, 0.576294, 0.839109", \
            "0.246130, 0.324348, 0.423031, 0.676991, 0.939797", \
            "0.472146, 0.582057, 0.686824, 0.939760, 1.202290", \
            "0.662887, 0.798140, 0.909773, 1.161360, 1.423680" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.027532, 0.095114, 0.210363, 0.544665, 0.898844", \
            "0.027597, 0.095175, 0.210399, 0.544858, 0.898467", \
            "0.031971, 0.095901, 0.210138, 0.544563, 0.898540", \
            "0.056978, 0.123750, 0.219327, 0.544522, 0.898661", \
            "0.077082, 0.151115, 0.229519, 0.545833, 0.899415" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.045533, 0.045778, 0.045790, 0.046137, 0.046211", \
            "0.044905, 0.045129, 0.045163, 0.045524, 0.045592", \
            "0.044994, 0.045216, 0.045252, 0.045633, 0.045696", \
            "0.048530, 0.048789, 0.048979, 0.049125, 0.049230", \
            "0.054403, 0.054658, 0.054639, 0.055058, 0.055102" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.044498, 0.044907, 0.045061, 0.045166, 0.045213", \
            "0.043859, 0.044260, 0.044408, 0.044512, 0.044566", \
            "0.043951, 0.044349, 0.044490, 0.044598, 0.044643", \
            "0.047485, 0.047860, 0.047995, 0.048088, 0.048131", \
            "0.053360, 0.053731, 0.053857, 0.053950, 0.053986" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.063661, 0.063999, 0.064191, 0.064294, 0.064347", \
            "0.063058, 0.063373, 0.063563, 0.063687, 0.063739", \
            "0.062471, 0.062621, 0.062827, 0.062980, 0.063052", \
            "0.065273, 0.064875, 0.064940, 0.065067, 0.065136", \
            "0.071685, 0.070782, 0.070710, 0.070753, 0.070816" \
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
            "0.362509, 0.452236, 0.570263, 0.887944, 1.218150", \
            "0.395638, 0.485422, 0.603469, 0.921052, 1.251350", \
            "0.463223, 0.552980, 0.671062, 0.988690, 1.318900", \
            "0.615333, 0.705056, 0.823038, 1.140750, 1.470840", \
            "0.755811, 0.845574, 0.963607, 1.281240, 1.611370" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.033534, 0.116473, 0.273920, 0.730808, 1.209380", \
            "0.033521, 0.116505, 0.273453, 0.730789, 1.209390", \
            "0.033543, 0.116291, 0.274693, 0.730809, 1.209400", \
            "0.033313, 0.116602, 0.273264, 0.730500, 1.209550", \
            "0.033318, 0.116569, 0.274752, 0.730819, 1.209630" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.227076, 0.299662, 0.395720, 0.648602, 0.911391", \
            "0.260306, 0.332853, 0.428920, 0.681742, 0.944530", \
            "0.327781, 0.400369, 0.496426, 0.749277, 1.012130", \
            "0.479448, 0.551932, 0.648048, 0.900851, 1.163650", \
            "0.619108, 0.691741, 0.787770, 1.040600, 1.303460" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.024124, 0.089773, 0.205799, 0.543140, 0.898321", \
            "0.024119, 0.089773, 0.205790, 0.542951, 0.898135", \
            "0.024014, 0.089729, 0.205680, 0.542758, 0.898245", \
            "0.024086, 0.089771, 0.205805, 0.542860, 0.898338", \
            "0.024127, 0.089667, 0.205565, 0.542690, 0.898264" \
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
            "0.272288, 0.364819, 0.479933, 0.797513, 1.127590", \
            "0.304989, 0.397428, 0.512565, 0.830092, 1.160100", \
            "0.399693, 0.492171, 0.607322, 0.924959, 1.255060", \
            "0.657003, 0.750323, 0.864615, 1.181500, 1.511820", \
            "0.878677, 0.974316, 1.089020, 1.406310, 1.735960" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.034672, 0.115573, 0.270293, 0.730747, 1.209640", \
            "0.034750, 0.115574, 0.270650, 0.730763, 1.209640", \
            "0.034766, 0.115600, 0.271238, 0.730297, 1.209720", \
            "0.035967, 0.115649, 0.270675, 0.729792, 1.209190", \
            "0.038530, 0.116900, 0.270113, 0.729116, 1.208020" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.043058, 0.043163, 0.043067, 0.043485, 0.043521", \
            "0.042419, 0.042520, 0.042413, 0.042839, 0.042873", \
            "0.042511, 0.042606, 0.042528, 0.042909, 0.042952", \
            "0.046045, 0.046129, 0.046230, 0.046397, 0.046448", \
            "0.051920, 0.051995, 0.051898, 0.052303, 0.052307" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.046973, 0.047362, 0.047465, 0.047544, 0.047579", \
            "0.046345, 0.046727, 0.046841, 0.046928, 0.046963", \
            "0.046434, 0.046819, 0.046943, 0.047036, 0.047068", \
            "0.049970, 0.050347, 0.050469, 0.050556, 0.050598", \
            "0.055843, 0.056219, 0.056333, 0.056420, 0.056460" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.063540, 0.063566, 0.063370, 0.063858, 0.063910", \
            "0.062879, 0.062906, 0.062722, 0.063198, 0.063247", \
            "0.062096, 0.062124, 0.061935, 0.062430, 0.062492", \
            "0.065123, 0.065086, 0.065039, 0.065357, 0.065442", \
            "0.072070, 0.071937, 0.071716, 0.072303, 0.072330" \
          );
        }
      }
    }
  }
}
