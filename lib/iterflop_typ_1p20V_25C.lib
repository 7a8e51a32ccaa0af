/* Written by iterflop liberty; rebuild with: iterflop liberty typ_1p20V_25C --name iterflop_typ_1p20V_25C --out build/lib/iterflop_typ_1p20V_25C.lib build/char/typ_1p20V_25C/A_dfre_1.lib */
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
      value : 287.7460;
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
          values ("0.017007, 0.016743, 0.016873, 0.018937, 0.022465");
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
            "0.238949, 0.370266, 0.550093, 1.028130, 1.524930", \
            "0.273208, 0.404475, 0.584369, 1.062390, 1.559210", \
            "0.350768, 0.482084, 0.661936, 1.139960, 1.636720", \
            "0.506942, 0.638272, 0.818161, 1.296170, 1.792900", \
            "0.621149, 0.752356, 0.932279, 1.410270, 1.907030" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.045574, 0.176379, 0.412739, 1.094320, 1.811950", \
            "0.045597, 0.176332, 0.412541, 1.094320, 1.811760", \
            "0.045559, 0.176382, 0.412793, 1.094320, 1.811940", \
            "0.045543, 0.176354, 0.412154, 1.094280, 1.811860", \
            "0.045352, 0.176314, 0.412675, 1.094320, 1.811950" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.190555, 0.307062, 0.435506, 0.737063, 1.044780", \
            "0.224532, 0.340933, 0.469344, 0.770926, 1.078660", \
            "0.300837, 0.417192, 0.545615, 0.847217, 1.154930", \
            "0.461291, 0.577759, 0.706343, 1.008060, 1.315850", \
            "0.582904, 0.703275, 0.832481, 1.134350, 1.442120" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.045356, 0.136655, 0.266609, 0.647467, 1.060100", \
            "0.045482, 0.136652, 0.266601, 0.647467, 1.060060", \
            "0.045115, 0.136757, 0.267229, 0.647386, 1.060270", \
            "0.047036, 0.137211, 0.266673, 0.647349, 1.059930", \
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
            "0.231550, 0.352697, 0.476719, 0.775000, 1.082930", \
            "0.260411, 0.381573, 0.505758, 0.804110, 1.112140", \
            "0.347646, 0.459541, 0.587606, 0.889557, 1.197520", \
            "0.620847, 0.741881, 0.872810, 1.174600, 1.482440", \
            "0.835930, 0.965622, 1.098160, 1.400390, 1.708240" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.051404, 0.138029, 0.267375, 0.646544, 1.058510", \
            "0.051312, 0.138213, 0.266948, 0.646337, 1.058380", \
            "0.051809, 0.137891, 0.266866, 0.645871, 1.058480", \
            "0.074673, 0.153583, 0.269854, 0.645682, 1.058330", \
            "0.098825, 0.172607, 0.273210, 0.646862, 1.058740" \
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
            "0.031025, 0.030970, 0.031092, 0.031147, 0.030713", \
            "0.034719, 0.034629, 0.034762, 0.034929, 0.034714" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.023528, 0.023751, 0.023851, 0.023913, 0.023937", \
            "0.023149, 0.023370, 0.023468, 0.023531, 0.023563", \
            "0.023102, 0.023310, 0.023413, 0.023484, 0.023514", \
            "0.025098, 0.025207, 0.025317, 0.025395, 0.025431", \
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
            "0.024022, 0.024061, 0.024138, 0.024212, 0.024248", \
            "0.023934, 0.023972, 0.024050, 0.024128, 0.024164", \
            "0.023756, 0.023733, 0.023818, 0.023909, 0.023952", \
            "0.024368, 0.023939, 0.023922, 0.023993, 0.024031", \
            "0.026169, 0.025350, 0.025200, 0.025189, 0.025215" \
          );
        }
      }
    }
  }
}
