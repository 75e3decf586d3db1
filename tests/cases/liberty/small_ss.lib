library (small_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  current_unit : "1uA";
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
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
    cell_leakage_power : 2488.5000;
    leakage_power () {
      when : "A";
      value : 2755.2000;
    }
    leakage_power () {
      when : "!A";
      value : 2221.8000;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00298;
      rise_capacitance : 0.00304;
      fall_capacitance : 0.00292;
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
            "0.018130, 0.027776, 0.053501, 0.111381, 0.207848, 0.400783", \
            "0.022251, 0.031919, 0.057700, 0.115708, 0.212387, 0.405745", \
            "0.027028, 0.036714, 0.062542, 0.120655, 0.217510, 0.411220", \
            "0.035894, 0.045604, 0.071498, 0.129760, 0.226864, 0.421071", \
            "0.052649, 0.062394, 0.088382, 0.146855, 0.244310, 0.439220", \
            "0.084779, 0.094574, 0.120695, 0.179466, 0.277418, 0.473322", \
            "0.147089, 0.156954, 0.183262, 0.242455, 0.341110, 0.538420" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.013737, 0.030477, 0.075117, 0.175557, 0.342957, 0.677757", \
            "0.015194, 0.031934, 0.076574, 0.177014, 0.344414, 0.679214", \
            "0.016780, 0.033520, 0.078160, 0.178600, 0.346000, 0.680800", \
            "0.019608, 0.036348, 0.080988, 0.181428, 0.348828, 0.683628", \
            "0.024780, 0.041520, 0.086160, 0.186600, 0.354000, 0.688800", \
            "0.034437, 0.051177, 0.095817, 0.196257, 0.363657, 0.698457", \
            "0.052780, 0.069520, 0.114160, 0.214600, 0.382000, 0.716800" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.016301, 0.024692, 0.047069, 0.097416, 0.181328, 0.349153", \
            "0.019973, 0.028385, 0.050818, 0.101293, 0.185417, 0.353665", \
            "0.024150, 0.032580, 0.055060, 0.105640, 0.189940, 0.358540", \
            "0.031815, 0.040270, 0.062816, 0.113545, 0.198094, 0.367191", \
            "0.046170, 0.054660, 0.077300, 0.128240, 0.213140, 0.382940", \
            "0.073500, 0.082040, 0.104813, 0.156051, 0.241448, 0.412242", \
            "0.126210, 0.134820, 0.157780, 0.209440, 0.295540, 0.467740" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.010771, 0.024163, 0.059875, 0.140227, 0.274147, 0.541987", \
            "0.012078, 0.025470, 0.061182, 0.141534, 0.275454, 0.543294", \
            "0.013464, 0.026856, 0.062568, 0.142920, 0.276840, 0.544680", \
            "0.015892, 0.029284, 0.064996, 0.145348, 0.279268, 0.547108", \
            "0.020264, 0.033656, 0.069368, 0.149720, 0.283640, 0.551480", \
            "0.028321, 0.041713, 0.077425, 0.157777, 0.291697, 0.559537", \
            "0.043464, 0.056856, 0.092568, 0.172920, 0.306840, 0.574680" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.000923, 0.000934, 0.000982, 0.001042", \
            "0.001103, 0.001114, 0.001162, 0.001222", \
            "0.002503, 0.002514, 0.002562, 0.002622" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.000857, 0.000868, 0.000916, 0.000976", \
            "0.001015, 0.001026, 0.001074, 0.001134", \
            "0.002240, 0.002251, 0.002299, 0.002359" \
          );
        }
      }
    }
  }
  cell (HBUF_X2) {
    area : 16.9344;
    cell_leakage_power : 4859.4000;
    leakage_power () {
      when : "A";
      value : 5220.6000;
    }
    leakage_power () {
      when : "!A";
      value : 4498.2000;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00250;
      rise_capacitance : 0.00255;
      fall_capacitance : 0.00245;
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
            "0.041726, 0.046559, 0.059450, 0.088454, 0.136793, 0.233473", \
            "0.045847, 0.050702, 0.063649, 0.092780, 0.141332, 0.238435", \
            "0.050624, 0.055497, 0.068491, 0.097727, 0.146455, 0.243910", \
            "0.059489, 0.064387, 0.077447, 0.106833, 0.155809, 0.253761", \
            "0.076244, 0.081177, 0.094331, 0.123927, 0.173255, 0.271910", \
            "0.108375, 0.113357, 0.126644, 0.156538, 0.206363, 0.306012", \
            "0.170684, 0.175737, 0.189211, 0.219527, 0.270055, 0.371110" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.010947, 0.019317, 0.041637, 0.091857, 0.175557, 0.342957", \
            "0.012404, 0.020774, 0.043094, 0.093314, 0.177014, 0.344414", \
            "0.013990, 0.022360, 0.044680, 0.094900, 0.178600, 0.346000", \
            "0.016818, 0.025188, 0.047508, 0.097728, 0.181428, 0.348828", \
            "0.021990, 0.030360, 0.052680, 0.102900, 0.186600, 0.354000", \
            "0.031647, 0.040017, 0.062337, 0.112557, 0.196257, 0.363657", \
            "0.049990, 0.058360, 0.080680, 0.130900, 0.214600, 0.382000" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.006, 0.015, 0.03, 0.06");
          values ( \
            "0.037586, 0.041792, 0.053009, 0.078246, 0.120308, 0.204433", \
            "0.041258, 0.045485, 0.056758, 0.082123, 0.124397, 0.208945", \
            "0.045435, 0.049680, 0.061000, 0.086470, 0.128920, 0.213820", \
            "0.053100, 0.057370, 0.068756, 0.094375, 0.137074, 0.222471", \
            "0.067455, 0.071760, 0.083240, 0.109070, 0.152120, 0.238220", \
            "0.094785, 0.099140, 0.110753, 0.136881, 0.180428, 0.267522", \
            "0.147495, 0.151920, 0.163720, 0.190270, 0.234520, 0.323020" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.008539, 0.015235, 0.033091, 0.073267, 0.140227, 0.274147", \
            "0.009846, 0.016542, 0.034398, 0.074574, 0.141534, 0.275454", \
            "0.011232, 0.017928, 0.035784, 0.075960, 0.142920, 0.276840", \
            "0.013660, 0.020356, 0.038212, 0.078388, 0.145348, 0.279268", \
            "0.018032, 0.024728, 0.042584, 0.082760, 0.149720, 0.283640", \
            "0.026089, 0.032785, 0.050641, 0.090817, 0.157777, 0.291697", \
            "0.041232, 0.047928, 0.065784, 0.105960, 0.172920, 0.306840" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.001825, 0.001836, 0.001884, 0.001944", \
            "0.002005, 0.002016, 0.002064, 0.002124", \
            "0.003405, 0.003416, 0.003464, 0.003524" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.05, 0.4");
          index_2 ("0.0005, 0.006, 0.03, 0.06");
          values ( \
            "0.001696, 0.001707, 0.001755, 0.001815", \
            "0.001854, 0.001865, 0.001913, 0.001973", \
            "0.003079, 0.003090, 0.003138, 0.003198" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 4.8384;
    cell_leakage_power : 258.3000;
    dont_touch : true;
    dont_use : true;
  }
  cell (FILL) {
    area : 2.4192;
    cell_leakage_power : 18.9000;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
