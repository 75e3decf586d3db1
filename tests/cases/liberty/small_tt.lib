library (small_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  current_unit : "1uA";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.05, 0.4");
    index_2 ("0.0005, 0.006, 0.03, 0.06");
  }
  cell (HINV_X1) {
    area : 9.6768;
    cell_leakage_power : 118.5000;
    leakage_power () {
      when : "A";
      value : 131.2000;
    }
    leakage_power () {
      when : "!A";
      value : 105.8000;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00310;
      rise_capacitance : 0.00316;
      fall_capacitance : 0.00304;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.011104, 0.016472, 0.030789, 0.063001, 0.116688, 0.224063", \
            "0.015225, 0.020615, 0.034988, 0.067328, 0.121227, 0.229025", \
            "0.020002, 0.025410, 0.039830, 0.072275, 0.126350, 0.234500", \
            "0.028868, 0.034300, 0.048786, 0.081380, 0.135704, 0.244351", \
            "0.045622, 0.051090, 0.065670, 0.098475, 0.153150, 0.262500", \
            "0.077753, 0.083270, 0.097983, 0.131086, 0.186258, 0.296602", \
            "0.140063, 0.145650, 0.160550, 0.194075, 0.249950, 0.361700" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.008057, 0.017357, 0.042157, 0.097957, 0.190957, 0.376957", \
            "0.009514, 0.018814, 0.043614, 0.099414, 0.192414, 0.378414", \
            "0.011100, 0.020400, 0.045200, 0.101000, 0.194000, 0.380000", \
            "0.013928, 0.023228, 0.048028, 0.103828, 0.196828, 0.382828", \
            "0.019100, 0.028400, 0.053200, 0.109000, 0.202000, 0.388000", \
            "0.028757, 0.038057, 0.062857, 0.118657, 0.211657, 0.397657", \
            "0.047100, 0.056400, 0.081200, 0.137000, 0.230000, 0.416000" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.010021, 0.014692, 0.027149, 0.055176, 0.101888, 0.195313", \
            "0.013693, 0.018385, 0.030898, 0.059053, 0.105977, 0.199825", \
            "0.017870, 0.022580, 0.035140, 0.063400, 0.110500, 0.204700", \
            "0.025535, 0.030270, 0.042896, 0.071305, 0.118654, 0.213351", \
            "0.039890, 0.044660, 0.057380, 0.086000, 0.133700, 0.229100", \
            "0.067220, 0.072040, 0.084893, 0.113811, 0.162008, 0.258402", \
            "0.119930, 0.124820, 0.137860, 0.167200, 0.216100, 0.313900" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.006387, 0.013827, 0.033667, 0.078307, 0.152707, 0.301507", \
            "0.007694, 0.015134, 0.034974, 0.079614, 0.154014, 0.302814", \
            "0.009080, 0.016520, 0.036360, 0.081000, 0.155400, 0.304200", \
            "0.011508, 0.018948, 0.038788, 0.083428, 0.157828, 0.306628", \
            "0.015880, 0.023320, 0.043160, 0.087800, 0.162200, 0.311000", \
            "0.023937, 0.031377, 0.051217, 0.095857, 0.170257, 0.319057", \
            "0.039080, 0.046520, 0.066360, 0.111000, 0.185400, 0.334200" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.001121, 0.001132, 0.001180, 0.001240", \
            "0.001301, 0.001312, 0.001360, 0.001420", \
            "0.002701, 0.002712, 0.002760, 0.002820" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.001041, 0.001053, 0.001100, 0.001161", \
            "0.001199, 0.001210, 0.001258, 0.001318", \
            "0.002424, 0.002435, 0.002483, 0.002543" \
          );
        }
      }
    }
  }
  cell (HBUF_X2) {
    area : 16.9344;
    cell_leakage_power : 231.4000;
    leakage_power () {
      when : "A";
      value : 248.6000;
    }
    leakage_power () {
      when : "!A";
      value : 214.2000;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00260;
      rise_capacitance : 0.00265;
      fall_capacitance : 0.00255;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.24;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.024213, 0.026907, 0.034094, 0.050264, 0.077213, 0.131113", \
            "0.028334, 0.031050, 0.038293, 0.054590, 0.081752, 0.136075", \
            "0.033111, 0.035845, 0.043135, 0.059538, 0.086875, 0.141550", \
            "0.041976, 0.044735, 0.052091, 0.068643, 0.096229, 0.151401", \
            "0.058731, 0.061525, 0.068975, 0.085737, 0.113675, 0.169550", \
            "0.090862, 0.093705, 0.101288, 0.118348, 0.146783, 0.203652", \
            "0.153171, 0.156085, 0.163855, 0.181337, 0.210475, 0.268750" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.006507, 0.011157, 0.023557, 0.051457, 0.097957, 0.190957", \
            "0.007964, 0.012614, 0.025014, 0.052914, 0.099414, 0.192414", \
            "0.009550, 0.014200, 0.026600, 0.054500, 0.101000, 0.194000", \
            "0.012378, 0.017028, 0.029428, 0.057328, 0.103828, 0.196828", \
            "0.017550, 0.022200, 0.034600, 0.062500, 0.109000, 0.202000", \
            "0.027207, 0.031857, 0.044257, 0.072157, 0.118657, 0.211657", \
            "0.045550, 0.050200, 0.062600, 0.090500, 0.137000, 0.230000" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.021846, 0.024192, 0.030449, 0.044526, 0.067988, 0.114913", \
            "0.025518, 0.027885, 0.034198, 0.048403, 0.072077, 0.119425", \
            "0.029695, 0.032080, 0.038440, 0.052750, 0.076600, 0.124300", \
            "0.037360, 0.039770, 0.046196, 0.060655, 0.084754, 0.132951", \
            "0.051715, 0.054160, 0.060680, 0.075350, 0.099800, 0.148700", \
            "0.079045, 0.081540, 0.088193, 0.103161, 0.128108, 0.178002", \
            "0.131755, 0.134320, 0.141160, 0.156550, 0.182200, 0.233500" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.005147, 0.008867, 0.018787, 0.041107, 0.078307, 0.152707", \
            "0.006454, 0.010174, 0.020094, 0.042414, 0.079614, 0.154014", \
            "0.007840, 0.011560, 0.021480, 0.043800, 0.081000, 0.155400", \
            "0.010268, 0.013988, 0.023908, 0.046228, 0.083428, 0.157828", \
            "0.014640, 0.018360, 0.028280, 0.050600, 0.087800, 0.162200", \
            "0.022697, 0.026417, 0.036337, 0.058657, 0.095857, 0.170257", \
            "0.037840, 0.041560, 0.051480, 0.073800, 0.111000, 0.185400" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.002221, 0.002232, 0.002280, 0.002340", \
            "0.002401, 0.002412, 0.002460, 0.002520", \
            "0.003801, 0.003812, 0.003860, 0.003920" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.002065, 0.002076, 0.002124, 0.002184", \
            "0.002222, 0.002233, 0.002281, 0.002341", \
            "0.003447, 0.003458, 0.003506, 0.003566" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 4.8384;
    cell_leakage_power : 12.3000;
    dont_touch : true;
    dont_use : true;
  }
  cell (FILL) {
    area : 2.4192;
    cell_leakage_power : 0.9000;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
