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
    area : 68.9472;
    cell_leakage_power : 410.1324;
    leakage_power () {
      value : 365.4830;
      when : "!CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 388.4400;
      when : "!CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 434.9920;
      when : "!CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 385.1570;
      when : "!CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 408.1140;
      when : "!CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 463.1520;
      when : "!CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 383.6480;
      when : "!CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 406.6050;
      when : "!CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 388.3670;
      when : "!CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 395.8100;
      when : "!CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 482.5830;
      when : "!CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 408.0410;
      when : "!CLK&D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 378.0720;
      when : "CLK&!D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 395.9080;
      when : "CLK&!D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 411.8110;
      when : "CLK&!D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 397.7460;
      when : "CLK&!D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 415.5820;
      when : "CLK&!D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 468.8850;
      when : "CLK&!D&DE&RESET_B&Q";
    }
    leakage_power () {
      value : 396.2370;
      when : "CLK&D&!DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 414.0730;
      when : "CLK&D&!DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 365.1830;
      when : "CLK&D&!DE&RESET_B&Q";
    }
    leakage_power () {
      value : 443.2980;
      when : "CLK&D&DE&!RESET_B&!Q";
    }
    leakage_power () {
      value : 461.1340;
      when : "CLK&D&DE&RESET_B&!Q";
    }
    leakage_power () {
      value : 384.8570;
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
      capacitance : 0.002531;
      rise_capacitance : 0.002533;
      fall_capacitance : 0.002530;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.183285, 0.702247");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.207193, 0.732835");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.013122, 0.012757, 0.012703, 0.014589, 0.018035");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.019036, 0.018750, 0.018731, 0.020691, 0.024189");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002637;
      rise_capacitance : 0.002639;
      fall_capacitance : 0.002635;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.213722, -0.159354", \
            "0.597904, 0.221496" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.174942, 0.002838", \
            "0.522480, 0.349265" \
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
            "-0.123652, 0.196132", \
            "-0.504501, -0.182500" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.151174, 0.013159", \
            "-0.496492, -0.332160" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.005407, 0.005209, 0.005434, 0.007381, 0.010470");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.009221, 0.009050, 0.009306, 0.011320, 0.014447");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003498;
      rise_capacitance : 0.003496;
      fall_capacitance : 0.003499;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.168688, -0.062351", \
            "0.564995, 0.394003" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.133660, -0.024010", \
            "0.645377, 0.357952" \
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
            "-0.107389, 0.205642", \
            "-0.462794, -0.085273" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.121150, 0.194186", \
            "-0.517703, -0.353217" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.011289, 0.011133, 0.011287, 0.013295, 0.016817");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.016263, 0.016056, 0.016296, 0.018488, 0.022051");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.007177;
      rise_capacitance : 0.007170;
      fall_capacitance : 0.007184;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.068999, -0.474277", \
            "0.332948, -0.074551" \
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
            "0.074003, 0.475946", \
            "-0.329058, 0.078441" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.266957, 1.039290");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.000866, -0.001064, -0.001090, -0.000329, 0.001204");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.009694, 0.009487, 0.009585, 0.010574, 0.012258");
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
            "0.233667, 0.364405, 0.545705, 1.024000, 1.520770", \
            "0.267934, 0.398674, 0.579912, 1.058270, 1.555090", \
            "0.349235, 0.479984, 0.661197, 1.139510, 1.636360", \
            "0.520078, 0.650759, 0.832021, 1.310280, 1.807130", \
            "0.646522, 0.777031, 0.958325, 1.436600, 1.933400" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.043465, 0.178217, 0.414299, 1.095380, 1.813040", \
            "0.043456, 0.178151, 0.414910, 1.095380, 1.812980", \
            "0.043472, 0.178053, 0.414771, 1.095380, 1.813070", \
            "0.043423, 0.178196, 0.414066, 1.095360, 1.813060", \
            "0.043435, 0.178062, 0.414867, 1.095410, 1.813050" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.188533, 0.305029, 0.433588, 0.734378, 1.042140", \
            "0.222984, 0.339502, 0.467997, 0.768777, 1.076580", \
            "0.303890, 0.420135, 0.548631, 0.849383, 1.157240", \
            "0.478976, 0.595527, 0.724068, 1.024930, 1.332810", \
            "0.613408, 0.734393, 0.863324, 1.164170, 1.472060" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.044705, 0.140023, 0.269296, 0.648728, 1.062550", \
            "0.044686, 0.140014, 0.269155, 0.648674, 1.062530", \
            "0.044606, 0.139929, 0.269434, 0.648621, 1.062510", \
            "0.047706, 0.140591, 0.269532, 0.649086, 1.062370", \
            "0.054972, 0.143384, 0.270201, 0.648875, 1.062550" \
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
            "0.219382, 0.340913, 0.464244, 0.763088, 1.071100", \
            "0.247998, 0.369407, 0.492861, 0.791401, 1.099440", \
            "0.345466, 0.456226, 0.576482, 0.874366, 1.182310", \
            "0.615909, 0.738266, 0.859688, 1.158010, 1.465820", \
            "0.828442, 0.960301, 1.082660, 1.380570, 1.688790" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.052301, 0.140687, 0.265389, 0.646972, 1.060420", \
            "0.052312, 0.140640, 0.265524, 0.646987, 1.060400", \
            "0.052654, 0.140642, 0.265523, 0.646935, 1.060440", \
            "0.079476, 0.162402, 0.273746, 0.648016, 1.060430", \
            "0.107859, 0.189866, 0.284050, 0.649699, 1.061790" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.028364, 0.028400, 0.028565, 0.028495, 0.027860", \
            "0.027992, 0.028025, 0.028194, 0.028133, 0.027525", \
            "0.028003, 0.028029, 0.028195, 0.028174, 0.027550", \
            "0.030117, 0.030187, 0.030315, 0.030430, 0.030026", \
            "0.033780, 0.033782, 0.033935, 0.034167, 0.033971" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.025927, 0.026194, 0.026301, 0.026370, 0.026399", \
            "0.025527, 0.025796, 0.025899, 0.025965, 0.025997", \
            "0.025371, 0.025615, 0.025726, 0.025805, 0.025835", \
            "0.027246, 0.027370, 0.027494, 0.027578, 0.027614", \
            "0.030870, 0.030854, 0.030966, 0.031074, 0.031099" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.027631, 0.027753, 0.027878, 0.027976, 0.028022", \
            "0.027422, 0.027541, 0.027667, 0.027774, 0.027818", \
            "0.027228, 0.027270, 0.027406, 0.027529, 0.027585", \
            "0.028313, 0.027876, 0.027909, 0.028020, 0.028074", \
            "0.030824, 0.029930, 0.029820, 0.029860, 0.029901" \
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
      value : 864.5260;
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
      capacitance : 0.005160;
      rise_capacitance : 0.005159;
      fall_capacitance : 0.005162;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.147426, 0.662684");
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.426831, 1.293500");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.020826, 0.020181, 0.020278, 0.023849, 0.029802");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.028579, 0.028338, 0.028745, 0.031235, 0.035903");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002197;
      rise_capacitance : 0.002192;
      fall_capacitance : 0.002201;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.292534, 0.189273", \
            "0.721128, 0.616756" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.219977, 0.183342", \
            "0.569741, 0.515335" \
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
            "-0.288781, -0.186634", \
            "-0.712936, -0.608565" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.184950, -0.153865", \
            "-0.530271, -0.475865" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.009566, 0.009418, 0.009532, 0.011232, 0.014085");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.015169, 0.014986, 0.014945, 0.016260, 0.018912");
        }
      }
    }
    pin (DE) {
      direction : input;
      capacitance : 0.003738;
      rise_capacitance : 0.003729;
      fall_capacitance : 0.003746;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.282526, 0.200852", \
            "0.666712, 0.562339" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.332565, 0.228202", \
            "0.703427, 0.599056" \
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
            "-0.234989, -0.179129", \
            "-0.484820, -0.447069" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "-0.204966, -0.170549", \
            "-0.535854, -0.483666" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.009629, 0.009406, 0.009589, 0.012272, 0.016866");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.018398, 0.018221, 0.018481, 0.021100, 0.025594");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.011142;
      rise_capacitance : 0.011132;
      fall_capacitance : 0.011151;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.018600, 2.507400");
          index_2 ("0.018600, 2.507400");
          values ( \
            "0.166186, 0.114005", \
            "0.511509, 0.406026" \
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
            "-0.159931, -0.103305", \
            "-0.508582, -0.401987" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("0.018600, 2.507400");
          values ("0.163862, 1.005690");
        }
      }
      internal_power () {
        rise_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("-0.006374, -0.006377, -0.006366, -0.006365, -0.006354");
        }
        fall_power (passive_energy_template_5x1) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          values ("0.006414, 0.006334, 0.006302, 0.006244, 0.006214");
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
            "0.314877, 0.392421, 0.508220, 0.825639, 1.155860", \
            "0.348062, 0.425609, 0.541390, 0.858649, 1.189070", \
            "0.415583, 0.493126, 0.608903, 0.926261, 1.256500", \
            "0.567169, 0.644737, 0.760380, 1.077720, 1.408080", \
            "0.706880, 0.784464, 0.900284, 1.217680, 1.547840" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.025542, 0.108870, 0.271801, 0.729783, 1.209190", \
            "0.025478, 0.109098, 0.271682, 0.730353, 1.209400", \
            "0.025492, 0.108875, 0.272355, 0.730418, 1.209160", \
            "0.025597, 0.108700, 0.271969, 0.730002, 1.209140", \
            "0.025615, 0.109124, 0.271834, 0.730105, 1.209410" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.219125, 0.284359, 0.380248, 0.634021, 0.896961", \
            "0.252309, 0.317578, 0.413428, 0.667239, 0.930066", \
            "0.319836, 0.385107, 0.480978, 0.734806, 0.997599", \
            "0.471842, 0.537084, 0.632982, 0.886730, 1.149600", \
            "0.612283, 0.677525, 0.773438, 1.027220, 1.290130" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.020434, 0.085895, 0.206203, 0.543843, 0.898467", \
            "0.020458, 0.085906, 0.206153, 0.544037, 0.898128", \
            "0.020460, 0.085903, 0.206197, 0.544085, 0.898259", \
            "0.020479, 0.085912, 0.206199, 0.543377, 0.898093", \
            "0.020519, 0.085907, 0.206203, 0.543646, 0.898097" \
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
            "0.113741, 0.190105, 0.289077, 0.542933, 0.805645", \
            "0.147255, 0.223557, 0.322481, 0.576422, 0.839156", \
            "0.246134, 0.324382, 0.423147, 0.677031, 0.939818", \
            "0.472380, 0.582136, 0.686982, 0.939765, 1.202290", \
            "0.662890, 0.798249, 0.909793, 1.161360, 1.423680" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.027585, 0.095133, 0.210431, 0.545045, 0.898940", \
            "0.027597, 0.095227, 0.210431, 0.545037, 0.899000", \
            "0.032029, 0.096041, 0.210180, 0.544904, 0.898965", \
            "0.056994, 0.123930, 0.219479, 0.544714, 0.899096", \
            "0.077174, 0.151156, 0.229519, 0.545833, 0.899485" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.045530, 0.045782, 0.045800, 0.046153, 0.046218", \
            "0.044906, 0.045139, 0.045169, 0.045523, 0.045588", \
            "0.044991, 0.045243, 0.045246, 0.045632, 0.045702", \
            "0.048530, 0.048790, 0.049050, 0.049125, 0.049229", \
            "0.054406, 0.054622, 0.054658, 0.055066, 0.055101" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.043046, 0.043464, 0.043621, 0.043726, 0.043774", \
            "0.042419, 0.042823, 0.042968, 0.043076, 0.043129", \
            "0.042519, 0.042911, 0.043050, 0.043156, 0.043202", \
            "0.046044, 0.046419, 0.046560, 0.046648, 0.046692", \
            "0.051922, 0.052282, 0.052417, 0.052509, 0.052547" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.055797, 0.056153, 0.056319, 0.056425, 0.056476", \
            "0.055191, 0.055524, 0.055692, 0.055817, 0.055868", \
            "0.054477, 0.054624, 0.054814, 0.054973, 0.055038", \
            "0.057388, 0.057004, 0.057061, 0.057200, 0.057268", \
            "0.063940, 0.063041, 0.062964, 0.063028, 0.063089" \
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
            "0.362450, 0.452201, 0.570307, 0.887859, 1.218130", \
            "0.395638, 0.485419, 0.603484, 0.921057, 1.251350", \
            "0.463228, 0.552980, 0.671104, 0.988621, 1.318900", \
            "0.615336, 0.705058, 0.823105, 1.140520, 1.470940", \
            "0.755795, 0.845574, 0.963622, 1.281240, 1.611370" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.033540, 0.116593, 0.274660, 0.730803, 1.209500", \
            "0.033521, 0.116610, 0.274717, 0.730810, 1.209380", \
            "0.033543, 0.116297, 0.274045, 0.730810, 1.209400", \
            "0.033319, 0.116603, 0.273258, 0.730694, 1.209670", \
            "0.033472, 0.116572, 0.273267, 0.730819, 1.209630" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.227079, 0.299672, 0.395734, 0.648608, 0.911405", \
            "0.260294, 0.332859, 0.428902, 0.681844, 0.944633", \
            "0.327815, 0.400371, 0.496424, 0.749237, 1.012120", \
            "0.479382, 0.551994, 0.648096, 0.900841, 1.163670", \
            "0.619108, 0.691737, 0.787807, 1.040590, 1.303470" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.018600, 0.096600, 0.329400, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.064800, 0.180000, 0.300000");
          values ( \
            "0.024124, 0.089773, 0.205812, 0.543011, 0.898217", \
            "0.024115, 0.089773, 0.205700, 0.543166, 0.898291", \
            "0.024106, 0.089763, 0.205702, 0.542642, 0.898243", \
            "0.024195, 0.089666, 0.205460, 0.542469, 0.898108", \
            "0.024127, 0.089654, 0.205575, 0.542704, 0.898264" \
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
            "0.034672, 0.117055, 0.274763, 0.730808, 1.209640", \
            "0.034750, 0.117103, 0.274662, 0.730811, 1.209690", \
            "0.034766, 0.117202, 0.273984, 0.730811, 1.209720", \
            "0.035967, 0.117459, 0.273691, 0.729832, 1.209380", \
            "0.038530, 0.118817, 0.274802, 0.729550, 1.208070" \
          );
        }
      }
    }
  }
}
