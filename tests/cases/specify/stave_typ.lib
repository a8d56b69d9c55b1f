library (stave_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (MPW_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (stave_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116", \
            "1.120, 1.121, 1.122, 1.123, 1.124, 1.125, 1.126", \
            "1.130, 1.131, 1.132, 1.133, 1.134, 1.135, 1.136", \
            "1.140, 1.141, 1.142, 1.143, 1.144, 1.145, 1.146", \
            "1.150, 1.151, 1.152, 1.153, 1.154, 1.155, 1.156", \
            "1.160, 1.161, 1.162, 1.163, 1.164, 1.165, 1.166" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.200, 1.201, 1.202, 1.203, 1.204, 1.205, 1.206", \
            "1.210, 1.211, 1.212, 1.213, 1.214, 1.215, 1.216", \
            "1.220, 1.221, 1.222, 1.223, 1.224, 1.225, 1.226", \
            "1.230, 1.231, 1.232, 1.233, 1.234, 1.235, 1.236", \
            "1.240, 1.241, 1.242, 1.243, 1.244, 1.245, 1.246", \
            "1.250, 1.251, 1.252, 1.253, 1.254, 1.255, 1.256", \
            "1.260, 1.261, 1.262, 1.263, 1.264, 1.265, 1.266" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (stave_aoi21_1) {
    area : 9.072;
    pin (Y) {
      direction : "output";
      function : "!((A1&A2)|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.300, 1.301, 1.302, 1.303, 1.304, 1.305, 1.306", \
            "1.310, 1.311, 1.312, 1.313, 1.314, 1.315, 1.316", \
            "1.320, 1.321, 1.322, 1.323, 1.324, 1.325, 1.326", \
            "1.330, 1.331, 1.332, 1.333, 1.334, 1.335, 1.336", \
            "1.340, 1.341, 1.342, 1.343, 1.344, 1.345, 1.346", \
            "1.350, 1.351, 1.352, 1.353, 1.354, 1.355, 1.356", \
            "1.360, 1.361, 1.362, 1.363, 1.364, 1.365, 1.366" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.400, 1.401, 1.402, 1.403, 1.404, 1.405, 1.406", \
            "1.410, 1.411, 1.412, 1.413, 1.414, 1.415, 1.416", \
            "1.420, 1.421, 1.422, 1.423, 1.424, 1.425, 1.426", \
            "1.430, 1.431, 1.432, 1.433, 1.434, 1.435, 1.436", \
            "1.440, 1.441, 1.442, 1.443, 1.444, 1.445, 1.446", \
            "1.450, 1.451, 1.452, 1.453, 1.454, 1.455, 1.456", \
            "1.460, 1.461, 1.462, 1.463, 1.464, 1.465, 1.466" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.600, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.610, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.620, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.630, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.640, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.650, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.660, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.600, 1.601, 1.602, 1.603, 1.604, 1.605, 1.606", \
            "1.610, 1.611, 1.612, 1.613, 1.614, 1.615, 1.616", \
            "1.620, 1.621, 1.622, 1.623, 1.624, 1.625, 1.626", \
            "1.630, 1.631, 1.632, 1.633, 1.634, 1.635, 1.636", \
            "1.640, 1.641, 1.642, 1.643, 1.644, 1.645, 1.646", \
            "1.650, 1.651, 1.652, 1.653, 1.654, 1.655, 1.656", \
            "1.660, 1.661, 1.662, 1.663, 1.664, 1.665, 1.666" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.700, 0.701, 0.702, 0.703, 0.704, 0.705, 0.706", \
            "0.710, 0.711, 0.712, 0.713, 0.714, 0.715, 0.716", \
            "0.720, 0.721, 0.722, 0.723, 0.724, 0.725, 0.726", \
            "0.730, 0.731, 0.732, 0.733, 0.734, 0.735, 0.736", \
            "0.740, 0.741, 0.742, 0.743, 0.744, 0.745, 0.746", \
            "0.750, 0.751, 0.752, 0.753, 0.754, 0.755, 0.756", \
            "0.760, 0.761, 0.762, 0.763, 0.764, 0.765, 0.766" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.700, 1.701, 1.702, 1.703, 1.704, 1.705, 1.706", \
            "1.710, 1.711, 1.712, 1.713, 1.714, 1.715, 1.716", \
            "1.720, 1.721, 1.722, 1.723, 1.724, 1.725, 1.726", \
            "1.730, 1.731, 1.732, 1.733, 1.734, 1.735, 1.736", \
            "1.740, 1.741, 1.742, 1.743, 1.744, 1.745, 1.746", \
            "1.750, 1.751, 1.752, 1.753, 1.754, 1.755, 1.756", \
            "1.760, 1.761, 1.762, 1.763, 1.764, 1.765, 1.766" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.500, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.510, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.520, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.530, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.540, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.550, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.560, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.500, 1.501, 1.502, 1.503, 1.504, 1.505, 1.506", \
            "1.510, 1.511, 1.512, 1.513, 1.514, 1.515, 1.516", \
            "1.520, 1.521, 1.522, 1.523, 1.524, 1.525, 1.526", \
            "1.530, 1.531, 1.532, 1.533, 1.534, 1.535, 1.536", \
            "1.540, 1.541, 1.542, 1.543, 1.544, 1.545, 1.546", \
            "1.550, 1.551, 1.552, 1.553, 1.554, 1.555, 1.556", \
            "1.560, 1.561, 1.562, 1.563, 1.564, 1.565, 1.566" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.550, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.560, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566", \
            "0.570, 0.571, 0.572, 0.573, 0.574, 0.575, 0.576", \
            "0.580, 0.581, 0.582, 0.583, 0.584, 0.585, 0.586", \
            "0.590, 0.591, 0.592, 0.593, 0.594, 0.595, 0.596", \
            "0.600, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.610, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.550, 1.551, 1.552, 1.553, 1.554, 1.555, 1.556", \
            "1.560, 1.561, 1.562, 1.563, 1.564, 1.565, 1.566", \
            "1.570, 1.571, 1.572, 1.573, 1.574, 1.575, 1.576", \
            "1.580, 1.581, 1.582, 1.583, 1.584, 1.585, 1.586", \
            "1.590, 1.591, 1.592, 1.593, 1.594, 1.595, 1.596", \
            "1.600, 1.601, 1.602, 1.603, 1.604, 1.605, 1.606", \
            "1.610, 1.611, 1.612, 1.613, 1.614, 1.615, 1.616" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A1&!A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.800, 0.801, 0.802, 0.803, 0.804, 0.805, 0.806", \
            "0.810, 0.811, 0.812, 0.813, 0.814, 0.815, 0.816", \
            "0.820, 0.821, 0.822, 0.823, 0.824, 0.825, 0.826", \
            "0.830, 0.831, 0.832, 0.833, 0.834, 0.835, 0.836", \
            "0.840, 0.841, 0.842, 0.843, 0.844, 0.845, 0.846", \
            "0.850, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
            "0.860, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.800, 1.801, 1.802, 1.803, 1.804, 1.805, 1.806", \
            "1.810, 1.811, 1.812, 1.813, 1.814, 1.815, 1.816", \
            "1.820, 1.821, 1.822, 1.823, 1.824, 1.825, 1.826", \
            "1.830, 1.831, 1.832, 1.833, 1.834, 1.835, 1.836", \
            "1.840, 1.841, 1.842, 1.843, 1.844, 1.845, 1.846", \
            "1.850, 1.851, 1.852, 1.853, 1.854, 1.855, 1.856", \
            "1.860, 1.861, 1.862, 1.863, 1.864, 1.865, 1.866" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.850, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
            "0.860, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866", \
            "0.870, 0.871, 0.872, 0.873, 0.874, 0.875, 0.876", \
            "0.880, 0.881, 0.882, 0.883, 0.884, 0.885, 0.886", \
            "0.890, 0.891, 0.892, 0.893, 0.894, 0.895, 0.896", \
            "0.900, 0.901, 0.902, 0.903, 0.904, 0.905, 0.906", \
            "0.910, 0.911, 0.912, 0.913, 0.914, 0.915, 0.916" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.850, 1.851, 1.852, 1.853, 1.854, 1.855, 1.856", \
            "1.860, 1.861, 1.862, 1.863, 1.864, 1.865, 1.866", \
            "1.870, 1.871, 1.872, 1.873, 1.874, 1.875, 1.876", \
            "1.880, 1.881, 1.882, 1.883, 1.884, 1.885, 1.886", \
            "1.890, 1.891, 1.892, 1.893, 1.894, 1.895, 1.896", \
            "1.900, 1.901, 1.902, 1.903, 1.904, 1.905, 1.906", \
            "1.910, 1.911, 1.912, 1.913, 1.914, 1.915, 1.916" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A1&A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.900, 0.901, 0.902, 0.903, 0.904, 0.905, 0.906", \
            "0.910, 0.911, 0.912, 0.913, 0.914, 0.915, 0.916", \
            "0.920, 0.921, 0.922, 0.923, 0.924, 0.925, 0.926", \
            "0.930, 0.931, 0.932, 0.933, 0.934, 0.935, 0.936", \
            "0.940, 0.941, 0.942, 0.943, 0.944, 0.945, 0.946", \
            "0.950, 0.951, 0.952, 0.953, 0.954, 0.955, 0.956", \
            "0.960, 0.961, 0.962, 0.963, 0.964, 0.965, 0.966" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.900, 1.901, 1.902, 1.903, 1.904, 1.905, 1.906", \
            "1.910, 1.911, 1.912, 1.913, 1.914, 1.915, 1.916", \
            "1.920, 1.921, 1.922, 1.923, 1.924, 1.925, 1.926", \
            "1.930, 1.931, 1.932, 1.933, 1.934, 1.935, 1.936", \
            "1.940, 1.941, 1.942, 1.943, 1.944, 1.945, 1.946", \
            "1.950, 1.951, 1.952, 1.953, 1.954, 1.955, 1.956", \
            "1.960, 1.961, 1.962, 1.963, 1.964, 1.965, 1.966" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.950, 0.951, 0.952, 0.953, 0.954, 0.955, 0.956", \
            "0.960, 0.961, 0.962, 0.963, 0.964, 0.965, 0.966", \
            "0.970, 0.971, 0.972, 0.973, 0.974, 0.975, 0.976", \
            "0.980, 0.981, 0.982, 0.983, 0.984, 0.985, 0.986", \
            "0.990, 0.991, 0.992, 0.993, 0.994, 0.995, 0.996", \
            "1.000, 1.001, 1.002, 1.003, 1.004, 1.005, 1.006", \
            "1.010, 1.011, 1.012, 1.013, 1.014, 1.015, 1.016" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.950, 1.951, 1.952, 1.953, 1.954, 1.955, 1.956", \
            "1.960, 1.961, 1.962, 1.963, 1.964, 1.965, 1.966", \
            "1.970, 1.971, 1.972, 1.973, 1.974, 1.975, 1.976", \
            "1.980, 1.981, 1.982, 1.983, 1.984, 1.985, 1.986", \
            "1.990, 1.991, 1.992, 1.993, 1.994, 1.995, 1.996", \
            "2.000, 2.001, 2.002, 2.003, 2.004, 2.005, 2.006", \
            "2.010, 2.011, 2.012, 2.013, 2.014, 2.015, 2.016" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (stave_dff_1) {
    area : 38.1024;
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.050, 1.051, 1.052, 1.053, 1.054, 1.055, 1.056", \
            "1.060, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066", \
            "1.070, 1.071, 1.072, 1.073, 1.074, 1.075, 1.076", \
            "1.080, 1.081, 1.082, 1.083, 1.084, 1.085, 1.086", \
            "1.090, 1.091, 1.092, 1.093, 1.094, 1.095, 1.096", \
            "1.100, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106", \
            "1.110, 1.111, 1.112, 1.113, 1.114, 1.115, 1.116" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
            "0.270, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
            "0.280, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
            "0.290, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
            "0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.150, 1.151, 1.152, 1.153, 1.154, 1.155, 1.156", \
            "1.160, 1.161, 1.162, 1.163, 1.164, 1.165, 1.166", \
            "1.170, 1.171, 1.172, 1.173, 1.174, 1.175, 1.176", \
            "1.180, 1.181, 1.182, 1.183, 1.184, 1.185, 1.186", \
            "1.190, 1.191, 1.192, 1.193, 1.194, 1.195, 1.196", \
            "1.200, 1.201, 1.202, 1.203, 1.204, 1.205, 1.206", \
            "1.210, 1.211, 1.212, 1.213, 1.214, 1.215, 1.216" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.080, 0.180, 0.280, 0.380");
        }
        fall_constraint (MPW_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.090, 0.190, 0.290, 0.390");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.041, 0.051, 0.061, 0.071", \
            "0.141, 0.151, 0.161, 0.171", \
            "0.241, 0.251, 0.261, 0.271", \
            "0.341, 0.351, 0.361, 0.371" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.052, 0.062, 0.072, 0.082", \
            "0.152, 0.162, 0.172, 0.182", \
            "0.252, 0.262, 0.272, 0.282", \
            "0.352, 0.362, 0.372, 0.382" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.013, -0.003, 0.007, 0.017", \
            "0.087, 0.097, 0.107, 0.117", \
            "0.187, 0.197, 0.207, 0.217", \
            "0.287, 0.297, 0.307, 0.317" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.024, -0.014, -0.004, 0.006", \
            "0.076, 0.086, 0.096, 0.106", \
            "0.176, 0.186, 0.196, 0.206", \
            "0.276, 0.286, 0.296, 0.306" \
          );
        }
      }
    }
  }
}
