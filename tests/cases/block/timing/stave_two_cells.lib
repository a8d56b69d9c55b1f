/* lib/stave_typ_1p20V_25C.lib cut to stave_inv_1 and stave_maj3_1. */

library (stave_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (stave_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : stave_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (stave_inv_1) {
    area : 5.4432;
    cell_leakage_power : 67.4696;
    leakage_power () {
      value : 45.1338;
      when : "!A";
    }
    leakage_power () {
      value : 89.8055;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191323, 0.0765347, 0.115719, 0.180377, 0.288539, 0.46874, 0.769031", \
            "0.0395172, 0.109781, 0.149041, 0.213835, 0.322132, 0.502425, 0.802782", \
            "0.0500924, 0.143322, 0.182593, 0.247362, 0.355604, 0.53595, 0.83633", \
            "0.0639489, 0.19746, 0.248517, 0.314982, 0.423184, 0.603479, 0.903822", \
            "0.081287, 0.271224, 0.346551, 0.440511, 0.559222, 0.739464, 1.03954", \
            "0.101733, 0.36672, 0.476905, 0.616341, 0.791821, 1.01006, 1.31178", \
            "0.123986, 0.487145, 0.643556, 0.846273, 1.10652, 1.4325, 1.83676" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011585, 0.092626, 0.149359, 0.243192, 0.40032, 0.662196, 1.09866", \
            "0.0286369, 0.0942584, 0.149452, 0.243252, 0.400331, 0.662203, 1.09863", \
            "0.0408865, 0.106472, 0.15437, 0.243414, 0.400393, 0.662267, 1.0987", \
            "0.0599597, 0.144638, 0.182781, 0.257984, 0.402492, 0.662406, 1.09878", \
            "0.0902769, 0.213686, 0.26064, 0.323452, 0.442354, 0.672469, 1.09902", \
            "0.140036, 0.318688, 0.388502, 0.47532, 0.585872, 0.769599, 1.1359", \
            "0.225871, 0.477489, 0.581176, 0.711354, 0.874168, 1.07682, 1.3677" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016935, 0.0578822, 0.0858331, 0.131982, 0.2092, 0.337865, 0.552285", \
            "0.0364479, 0.0929958, 0.121022, 0.167227, 0.244497, 0.373204, 0.587654", \
            "0.04694, 0.126421, 0.156233, 0.202423, 0.279648, 0.408347, 0.622793", \
            "0.0608166, 0.176963, 0.219985, 0.27335, 0.350542, 0.479053, 0.693453", \
            "0.0781807, 0.247292, 0.311996, 0.391659, 0.490419, 0.621536, 0.835558", \
            "0.098486, 0.34046, 0.436991, 0.557331, 0.707021, 0.890794, 1.12081", \
            "0.120199, 0.459582, 0.600387, 0.779448, 1.0054, 1.28464, 1.62685" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00829742, 0.0617265, 0.0994465, 0.16184, 0.266304, 0.440426, 0.730627", \
            "0.0240113, 0.0654078, 0.0999813, 0.16191, 0.266332, 0.440457, 0.730637", \
            "0.0356601, 0.080334, 0.108668, 0.16403, 0.266429, 0.440516, 0.73065", \
            "0.0544651, 0.117966, 0.141945, 0.18602, 0.274162, 0.440764, 0.730824", \
            "0.0848958, 0.180725, 0.215381, 0.259119, 0.326326, 0.463875, 0.732993", \
            "0.135282, 0.279989, 0.332546, 0.396904, 0.477938, 0.585469, 0.798692", \
            "0.222207, 0.436038, 0.517033, 0.616137, 0.737504, 0.885821, 1.07304" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00167694, 0.00209341, 0.00213824, 0.00216949, 0.00218849, 0.00220105, 0.0022081", \
            "0.00170564, 0.00185088, 0.00193554, 0.00201582, 0.00207891, 0.00212601, 0.00215723", \
            "0.00194842, 0.00183505, 0.00187572, 0.00194365, 0.00201421, 0.00207326, 0.0021182", \
            "0.00255972, 0.00204594, 0.00197948, 0.00195122, 0.00197993, 0.0020253, 0.00206956", \
            "0.00396976, 0.00278666, 0.00255793, 0.00235642, 0.00217879, 0.00210915, 0.00209312", \
            "0.00703987, 0.00479725, 0.00423897, 0.00370629, 0.00321662, 0.00280789, 0.00254492", \
            "0.0134859, 0.00969056, 0.00856174, 0.00739542, 0.00623824, 0.00516706, 0.00423617" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.001902, 0.00228169, 0.00231326, 0.00233368, 0.0023468, 0.00235492, 0.0023601", \
            "0.00186108, 0.00207764, 0.00215626, 0.0022199, 0.00226714, 0.00229861, 0.00231893", \
            "0.00208387, 0.00203782, 0.00209203, 0.00216022, 0.00221681, 0.00225893, 0.00228833", \
            "0.00267792, 0.00222252, 0.0021738, 0.00214137, 0.00218541, 0.00222134, 0.00225011", \
            "0.00407639, 0.00289032, 0.00268807, 0.00254247, 0.00231773, 0.00228764, 0.0022746", \
            "0.00713809, 0.00482283, 0.00426809, 0.00376183, 0.00337796, 0.00291556, 0.00271737", \
            "0.0135791, 0.00965138, 0.00847369, 0.00728637, 0.0061507, 0.00515408, 0.00428418" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00364431;
      rise_capacitance : 0.00364611;
      rise_capacitance_range (0.00364246, 0.00364979);
      fall_capacitance : 0.00364252;
      fall_capacitance_range (0.00363295, 0.0036481);
    }
  }
  cell (stave_maj3_1) {
    area : 14.5152;
    cell_leakage_power : 183.537;
    leakage_power () {
      value : 153.34;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 162.103;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 190.049;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 197.49;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 166.809;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 220.064;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 207.391;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 171.048;
      when : "A&B&C";
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(B&C)|(A&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0772551, 0.160032, 0.21238, 0.29857, 0.442695, 0.682809, 1.08296", \
            "0.106619, 0.18907, 0.241499, 0.327751, 0.471923, 0.712065, 1.11223", \
            "0.133616, 0.215534, 0.268144, 0.354631, 0.499039, 0.739402, 1.13973", \
            "0.172636, 0.256939, 0.309997, 0.396663, 0.541157, 0.781459, 1.18182", \
            "0.225336, 0.314327, 0.36716, 0.454294, 0.599782, 0.84032, 1.24053", \
            "0.293923, 0.393455, 0.446073, 0.532779, 0.677988, 0.918909, 1.31952", \
            "0.382369, 0.501487, 0.555114, 0.641824, 0.78716, 1.02801, 1.42876" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218183, 0.124867, 0.19971, 0.324267, 0.533126, 0.881289, 1.46158", \
            "0.0208931, 0.124956, 0.19977, 0.324295, 0.533133, 0.881304, 1.46159", \
            "0.0231266, 0.125344, 0.200319, 0.324883, 0.53363, 0.881753, 1.46201", \
            "0.0282364, 0.127122, 0.201578, 0.325497, 0.533956, 0.881915, 1.462", \
            "0.0370882, 0.129177, 0.203004, 0.327391, 0.535504, 0.883018, 1.46243", \
            "0.0499314, 0.13481, 0.205777, 0.328642, 0.537351, 0.884578, 1.46408", \
            "0.068254, 0.150188, 0.215413, 0.333873, 0.540429, 0.887183, 1.46594" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104936, 0.17466, 0.214011, 0.277623, 0.383281, 0.558822, 0.850965", \
            "0.130238, 0.199794, 0.239134, 0.302732, 0.408365, 0.583854, 0.875941", \
            "0.15803, 0.227874, 0.267241, 0.330884, 0.436529, 0.612025, 0.9041", \
            "0.199911, 0.273837, 0.313996, 0.378116, 0.483722, 0.659254, 0.951301", \
            "0.256167, 0.335594, 0.376119, 0.44098, 0.548549, 0.72463, 1.01657", \
            "0.329723, 0.419981, 0.461169, 0.525773, 0.632693, 0.809436, 1.10322", \
            "0.42657, 0.534752, 0.57869, 0.644513, 0.751582, 0.928111, 1.22129" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231207, 0.0933022, 0.143069, 0.226973, 0.368888, 0.606182, 1.00193", \
            "0.0231231, 0.093441, 0.143053, 0.22691, 0.368762, 0.606012, 1.00174", \
            "0.0242353, 0.093744, 0.143385, 0.227012, 0.368862, 0.606063, 1.00174", \
            "0.0295069, 0.097036, 0.145865, 0.228337, 0.369554, 0.606379, 1.00183", \
            "0.0382314, 0.101269, 0.149112, 0.232466, 0.373436, 0.608696, 1.00261", \
            "0.0509147, 0.109796, 0.15476, 0.234875, 0.375462, 0.612509, 1.00672", \
            "0.068985, 0.127986, 0.168355, 0.244126, 0.380996, 0.615128, 1.00974" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0779501, 0.159192, 0.211693, 0.298076, 0.442399, 0.68271, 1.08305", \
            "0.107607, 0.188683, 0.241155, 0.327483, 0.471742, 0.711973, 1.11222", \
            "0.132476, 0.214341, 0.26689, 0.35326, 0.497553, 0.737811, 1.13806", \
            "0.169591, 0.254194, 0.307046, 0.393657, 0.537925, 0.778183, 1.17846", \
            "0.219468, 0.309775, 0.362571, 0.449429, 0.594509, 0.834908, 1.23506", \
            "0.287812, 0.38735, 0.440263, 0.527059, 0.672044, 0.912831, 1.31323", \
            "0.377812, 0.496126, 0.550565, 0.637907, 0.783327, 1.02424, 1.42474" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204576, 0.125082, 0.200182, 0.324801, 0.533635, 0.881776, 1.46206", \
            "0.0205571, 0.12481, 0.199889, 0.324496, 0.533336, 0.881496, 1.46177", \
            "0.0222702, 0.124959, 0.200053, 0.324613, 0.533398, 0.881505, 1.4618", \
            "0.0263246, 0.126463, 0.20091, 0.325172, 0.533629, 0.881649, 1.46185", \
            "0.0339899, 0.129061, 0.202299, 0.32633, 0.534856, 0.882575, 1.46217", \
            "0.0458318, 0.134807, 0.205676, 0.328104, 0.536345, 0.883956, 1.4635", \
            "0.0623585, 0.149022, 0.215093, 0.33403, 0.539937, 0.886618, 1.46509" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101298, 0.17117, 0.210573, 0.274239, 0.379947, 0.555528, 0.847709", \
            "0.125614, 0.195544, 0.234982, 0.298681, 0.404413, 0.580013, 0.872204", \
            "0.148455, 0.218866, 0.258377, 0.322074, 0.427799, 0.603415, 0.895608", \
            "0.183555, 0.25752, 0.29764, 0.361817, 0.467572, 0.643103, 0.935302", \
            "0.23346, 0.31294, 0.353526, 0.418085, 0.524914, 0.700839, 0.992908", \
            "0.300907, 0.39054, 0.432334, 0.497278, 0.603891, 0.780047, 1.07277", \
            "0.388707, 0.495256, 0.540154, 0.607186, 0.714874, 0.891619, 1.18435" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231001, 0.093264, 0.143004, 0.226883, 0.368775, 0.606053, 1.00179", \
            "0.0231236, 0.093377, 0.143074, 0.22688, 0.368763, 0.606012, 1.00172", \
            "0.0243731, 0.0938313, 0.143445, 0.227045, 0.36881, 0.606029, 1.00171", \
            "0.0280643, 0.0964521, 0.145335, 0.228457, 0.369314, 0.606185, 1.00192", \
            "0.0347597, 0.100664, 0.148605, 0.23067, 0.371625, 0.608207, 1.0027", \
            "0.0455538, 0.108975, 0.154653, 0.234581, 0.374386, 0.610158, 1.0046", \
            "0.0613697, 0.125626, 0.167958, 0.244976, 0.381229, 0.614359, 1.00766" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0689685, 0.150783, 0.203134, 0.289351, 0.433509, 0.673653, 1.07382", \
            "0.0991343, 0.18043, 0.23288, 0.319178, 0.463402, 0.70359, 1.10379", \
            "0.124653, 0.206616, 0.259125, 0.345432, 0.489756, 0.730034, 1.13033", \
            "0.160916, 0.245552, 0.29838, 0.385028, 0.529107, 0.769287, 1.16945", \
            "0.209121, 0.300046, 0.352742, 0.439492, 0.584557, 0.824819, 1.22486", \
            "0.27061, 0.375633, 0.428636, 0.514946, 0.659474, 0.90019, 1.30042", \
            "0.346042, 0.476894, 0.53325, 0.620626, 0.765642, 1.00606, 1.40617" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204588, 0.124941, 0.199728, 0.324268, 0.533126, 0.881289, 1.46158", \
            "0.0206851, 0.125076, 0.199798, 0.32429, 0.533137, 0.881304, 1.46159", \
            "0.0232797, 0.125564, 0.200006, 0.324514, 0.533385, 0.881519, 1.46176", \
            "0.0287444, 0.127817, 0.201278, 0.325286, 0.53333, 0.881387, 1.46169", \
            "0.0380169, 0.131412, 0.203413, 0.326518, 0.535114, 0.882525, 1.46166", \
            "0.0518088, 0.141538, 0.208667, 0.32895, 0.536278, 0.883883, 1.46307", \
            "0.0724329, 0.165718, 0.225296, 0.338565, 0.54151, 0.886753, 1.46508" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0889066, 0.158142, 0.1975, 0.261132, 0.366621, 0.54196, 0.833897", \
            "0.116156, 0.185314, 0.224846, 0.288503, 0.394012, 0.56936, 0.861309", \
            "0.143005, 0.212808, 0.25206, 0.315538, 0.421061, 0.596428, 0.888381", \
            "0.181637, 0.255232, 0.295238, 0.359071, 0.464411, 0.639625, 0.931513", \
            "0.232974, 0.312734, 0.352925, 0.417238, 0.524163, 0.699911, 0.991766", \
            "0.300025, 0.391807, 0.433487, 0.498951, 0.605386, 0.781601, 1.07469", \
            "0.387392, 0.500224, 0.547891, 0.616697, 0.724636, 0.901019, 1.19348" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0225462, 0.0927465, 0.143603, 0.226595, 0.367934, 0.605065, 1.00082", \
            "0.0226036, 0.0929266, 0.143673, 0.226662, 0.367967, 0.60508, 1.00083", \
            "0.0245613, 0.0933485, 0.142808, 0.226853, 0.368063, 0.605136, 1.00086", \
            "0.0299735, 0.0966176, 0.145242, 0.227875, 0.368675, 0.605584, 1.00133", \
            "0.0390734, 0.101023, 0.148618, 0.230734, 0.37196, 0.607582, 1.00167", \
            "0.0525335, 0.110785, 0.160954, 0.237544, 0.37512, 0.610067, 1.00408", \
            "0.0729723, 0.132679, 0.183115, 0.253416, 0.384211, 0.614166, 1.00706" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00722778, 0.00766706, 0.00770316, 0.00771798, 0.00772154, 0.00772166, 0.00771978", \
            "0.00802221, 0.00725417, 0.00730881, 0.00734283, 0.0073608, 0.00736854, 0.0073705", \
            "0.00797182, 0.00829832, 0.00839909, 0.00847498, 0.00853733, 0.00858608, 0.0086264", \
            "0.0081616, 0.00840188, 0.00850008, 0.00850445, 0.00855648, 0.00861417, 0.00866049", \
            "0.00887004, 0.00898396, 0.00905779, 0.00910903, 0.00929209, 0.00936131, 0.00941458", \
            "0.0106456, 0.0105701, 0.0106203, 0.0106943, 0.01071, 0.010837, 0.0108984", \
            "0.0145979, 0.0142211, 0.0142262, 0.0142563, 0.0143297, 0.014418, 0.0144688" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00801132, 0.00847586, 0.00854454, 0.00859806, 0.00864176, 0.00867986, 0.00871518", \
            "0.00755109, 0.00795131, 0.00802725, 0.00808689, 0.0081345, 0.00817572, 0.00821164", \
            "0.00752608, 0.00786891, 0.00793897, 0.00800857, 0.00806505, 0.00810981, 0.00814891", \
            "0.00775521, 0.00800284, 0.00807998, 0.0082094, 0.00827872, 0.00832408, 0.00836546", \
            "0.00848925, 0.00859422, 0.00868168, 0.0087652, 0.00886212, 0.00869358, 0.00874108", \
            "0.0102564, 0.0101443, 0.0102009, 0.0102743, 0.0103865, 0.0103084, 0.0103715", \
            "0.0141371, 0.0136832, 0.0136983, 0.0137395, 0.0137911, 0.0138828, 0.0139026" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00767692, 0.00845714, 0.00851994, 0.00856903, 0.00861046, 0.00864714, 0.00868212", \
            "0.00746851, 0.00786859, 0.00793344, 0.00798019, 0.00801246, 0.00803536, 0.0080525", \
            "0.00740568, 0.00775811, 0.00784695, 0.00790433, 0.00794662, 0.00797624, 0.00799806", \
            "0.00743772, 0.00772398, 0.00782273, 0.00780096, 0.00786761, 0.00790767, 0.00793621", \
            "0.00823607, 0.00796755, 0.00804763, 0.00810963, 0.00816338, 0.00842448, 0.00846286", \
            "0.00969643, 0.00968178, 0.00973852, 0.00982096, 0.00988682, 0.0100138, 0.0100775", \
            "0.0131883, 0.0129128, 0.012931, 0.0129717, 0.0130557, 0.0131321, 0.0131878" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00784764, 0.00829893, 0.00836936, 0.0084298, 0.00847892, 0.00852426, 0.00856625", \
            "0.00762011, 0.00803503, 0.0081111, 0.00817267, 0.0082251, 0.0082699, 0.0083108", \
            "0.00759238, 0.00795395, 0.00802311, 0.00809135, 0.00814822, 0.00819542, 0.0082383", \
            "0.00771301, 0.00799722, 0.00808757, 0.00817164, 0.00823055, 0.00825753, 0.00830107", \
            "0.00826688, 0.00841563, 0.00850117, 0.00856221, 0.00878276, 0.0085605, 0.00860206", \
            "0.00981937, 0.00977372, 0.00983203, 0.00990848, 0.00994693, 0.00997517, 0.0100309", \
            "0.0133474, 0.0130141, 0.013037, 0.0130818, 0.0131464, 0.0131844, 0.0132707" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00678295, 0.00695956, 0.0069977, 0.00701989, 0.00703229, 0.00703899, 0.00704275", \
            "0.00658849, 0.00667926, 0.00674269, 0.00678897, 0.00681963, 0.00683749, 0.00684825", \
            "0.00660812, 0.00665673, 0.00674545, 0.00709177, 0.00714704, 0.00718825, 0.00721762", \
            "0.00685369, 0.00686127, 0.006956, 0.00694895, 0.00700921, 0.0070478, 0.00707328", \
            "0.00759781, 0.00752702, 0.00759171, 0.00761381, 0.00770701, 0.00786784, 0.0079043", \
            "0.00940835, 0.00921867, 0.00924403, 0.00929161, 0.00934281, 0.00944048, 0.00948545", \
            "0.0134693, 0.0130628, 0.013032, 0.0130378, 0.0130606, 0.0131098, 0.0131479" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00661009, 0.00701611, 0.00674409, 0.00677295, 0.00679241, 0.00680683, 0.00681752", \
            "0.00641106, 0.0067797, 0.00652717, 0.00657073, 0.00659996, 0.0066209, 0.00663539", \
            "0.00646297, 0.00676022, 0.00682052, 0.00659863, 0.00663674, 0.00666361, 0.00668275", \
            "0.0067504, 0.00696532, 0.00704568, 0.0071202, 0.00716877, 0.00718705, 0.00721692", \
            "0.0075331, 0.00760597, 0.00768386, 0.00774837, 0.00766541, 0.00757002, 0.00759797", \
            "0.00936531, 0.00921639, 0.00914203, 0.00919435, 0.00924519, 0.00923078, 0.00927562", \
            "0.0134243, 0.0129155, 0.0128902, 0.012903, 0.0129371, 0.0129735, 0.0130114" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00590478;
      rise_capacitance : 0.00594251;
      rise_capacitance_range (0.00573294, 0.00614153);
      fall_capacitance : 0.00586704;
      fall_capacitance_range (0.00571654, 0.00599992);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00535276;
      rise_capacitance : 0.00539371;
      rise_capacitance_range (0.00534428, 0.00544682);
      fall_capacitance : 0.00531181;
      fall_capacitance_range (0.00522474, 0.00537314);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00306214;
      rise_capacitance : 0.00306465;
      rise_capacitance_range (0.00304229, 0.00309475);
      fall_capacitance : 0.00305963;
      fall_capacitance_range (0.00304673, 0.00307894);
    }
  }
}
