/* Copy of lib/snaq_slow_1p08V_125C.lib as committed in 61fa6fa, written by snaq characterise, keeping only sg13g2_nand2_1 */
library (snaq_slow_nand2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (snaq_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : snaq_slow_1p08V_125C;
  lu_table_template (delay_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_8x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_9x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (energy_9x11) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (delay_9x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00681875, 0.0126375, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
  }
  power_lut_template (energy_9x12) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00681875, 0.0126375, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 309.783;
    leakage_power () {
      value : 44.0326;
      when : "!A&!B";
    }
    leakage_power () {
      value : 132.956;
      when : "!A&B";
    }
    leakage_power () {
      value : 120.618;
      when : "A&!B";
    }
    leakage_power () {
      value : 941.525;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00355714;
      rise_capacitance : 0.00355701;
      rise_capacitance_range (0.00322966, 0.00359432);
      fall_capacitance : 0.00355727;
      fall_capacitance_range (0.00314475, 0.00357066);
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00344427;
      rise_capacitance : 0.00349671;
      rise_capacitance_range (0.00314605, 0.00353588);
      fall_capacitance : 0.00339183;
      fall_capacitance_range (0.00303295, 0.00345709);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0310815, 0.0440678, 0.05654, 0.081012, 0.129657, 0.196509, 0.307959, 0.494279, 0.804804, 1.32232", \
            "0.0393689, 0.0523658, 0.0649519, 0.0896263, 0.138269, 0.20559, 0.316484, 0.502947, 0.813509, 1.33106", \
            "0.0480366, 0.0609002, 0.0735016, 0.0982534, 0.14704, 0.214498, 0.325594, 0.511793, 0.82236, 1.33991", \
            "0.0614106, 0.0781541, 0.0908998, 0.115669, 0.164599, 0.232214, 0.343559, 0.529871, 0.840514, 1.35809", \
            "0.0804462, 0.104702, 0.122859, 0.150663, 0.199612, 0.267374, 0.378933, 0.565435, 0.876106, 1.39374", \
            "0.105704, 0.141726, 0.16886, 0.210423, 0.270316, 0.338258, 0.449943, 0.636564, 0.947325, 1.46502", \
            "0.136589, 0.189601, 0.23031, 0.293253, 0.384088, 0.475979, 0.59263, 0.779294, 1.09007, 1.60778", \
            "0.171062, 0.247033, 0.306646, 0.400742, 0.538834, 0.679332, 0.851819, 1.06506, 1.37586, 1.89342", \
            "0.203609, 0.310016, 0.394907, 0.531378, 0.736925, 0.950421, 1.21496, 1.54143, 1.94026, 2.46581" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222726, 0.0395687, 0.0568674, 0.0914698, 0.16062, 0.257048, 0.416451, 0.683275, 1.12794, 1.8691", \
            "0.0227502, 0.0395734, 0.0568641, 0.0914715, 0.160664, 0.257054, 0.416406, 0.683267, 1.12792, 1.8691", \
            "0.0261045, 0.0404165, 0.0568678, 0.0914732, 0.160649, 0.25702, 0.416455, 0.683203, 1.12792, 1.86907", \
            "0.0362825, 0.0469909, 0.0606303, 0.0919789, 0.160658, 0.257049, 0.416463, 0.683271, 1.12795, 1.8691", \
            "0.0536531, 0.0668534, 0.0772295, 0.101996, 0.162544, 0.257044, 0.41638, 0.683216, 1.12788, 1.86908", \
            "0.0821365, 0.101498, 0.11614, 0.13948, 0.185653, 0.265909, 0.416724, 0.68319, 1.1279, 1.86906", \
            "0.126783, 0.156832, 0.17916, 0.213219, 0.263462, 0.323833, 0.446743, 0.687768, 1.12793, 1.86908", \
            "0.196687, 0.242543, 0.27738, 0.330409, 0.405851, 0.482733, 0.582548, 0.771247, 1.15203, 1.86909", \
            "0.309923, 0.37713, 0.42968, 0.511669, 0.629679, 0.747487, 0.891374, 1.07375, 1.36173, 1.95817" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0444953, 0.0646213, 0.0840532, 0.122267, 0.198348, 0.30314, 0.477303, 0.768793, 1.25455, 2.06409", \
            "0.0511174, 0.0713725, 0.0910179, 0.129555, 0.205614, 0.310842, 0.484543, 0.776115, 1.26191, 2.07149", \
            "0.058511, 0.0786241, 0.0983078, 0.136993, 0.213292, 0.318784, 0.492795, 0.784424, 1.27026, 2.07986", \
            "0.0733301, 0.09394, 0.113491, 0.152205, 0.228718, 0.334469, 0.508794, 0.800542, 1.28645, 2.0961", \
            "0.0950319, 0.123007, 0.145003, 0.183327, 0.259768, 0.365692, 0.540265, 0.832146, 1.31818, 2.1279", \
            "0.125702, 0.16539, 0.196329, 0.245524, 0.323507, 0.429127, 0.603662, 0.895626, 1.38175, 2.19157", \
            "0.167236, 0.223818, 0.268346, 0.339064, 0.445279, 0.558604, 0.732196, 1.02361, 1.50954, 2.3193", \
            "0.222777, 0.302051, 0.365393, 0.467291, 0.621228, 0.783412, 0.991006, 1.28235, 1.76671, 2.57559", \
            "0.297337, 0.406546, 0.49491, 0.638874, 0.860362, 1.09626, 1.39716, 1.78298, 2.28719, 3.09217" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0327451, 0.0577808, 0.0827867, 0.132767, 0.232656, 0.371951, 0.602076, 0.987403, 1.62965, 2.70007", \
            "0.0327295, 0.0577772, 0.0827737, 0.132785, 0.232739, 0.371941, 0.602124, 0.987423, 1.62963, 2.70006", \
            "0.0337657, 0.0577606, 0.0827726, 0.132786, 0.232731, 0.371926, 0.602037, 0.98738, 1.62966, 2.70006", \
            "0.0410407, 0.0607677, 0.0834272, 0.132782, 0.232705, 0.371963, 0.602076, 0.987382, 1.62965, 2.70005", \
            "0.0583723, 0.0761018, 0.0940948, 0.136553, 0.23274, 0.37193, 0.60213, 0.987431, 1.62962, 2.70007", \
            "0.0864267, 0.110563, 0.129755, 0.163246, 0.243639, 0.37299, 0.602089, 0.987395, 1.62964, 2.70005", \
            "0.130746, 0.165852, 0.192665, 0.235322, 0.303197, 0.407841, 0.610928, 0.987428, 1.62963, 2.70007", \
            "0.199987, 0.251692, 0.291429, 0.353329, 0.445338, 0.545167, 0.703296, 1.02365, 1.63063, 2.70007", \
            "0.311596, 0.385934, 0.44414, 0.53606, 0.6717, 0.812334, 0.993219, 1.2488, 1.74749, 2.71792" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00413433, 0.00426213, 0.00431821, 0.00436851, 0.00440105, 0.00442633, 0.00443797, 0.00444311, 0.00444161, 0.00443618", \
            "0.00401767, 0.00415601, 0.00423188, 0.00430938, 0.00437126, 0.00440422, 0.00442719, 0.00443928, 0.00444279, 0.00443958", \
            "0.00395789, 0.00408467, 0.00416528, 0.00425696, 0.00433656, 0.0043809, 0.00441158, 0.00443057, 0.00443761, 0.00443684", \
            "0.0039085, 0.00400368, 0.0040775, 0.00417599, 0.00427618, 0.00433798, 0.00438236, 0.00441104, 0.0044251, 0.00442888", \
            "0.00391018, 0.00395534, 0.0040031, 0.00408486, 0.00419086, 0.0042697, 0.00433293, 0.0043773, 0.00440355, 0.00441552", \
            "0.00402409, 0.00400801, 0.00401345, 0.00404474, 0.00411537, 0.00419054, 0.00426441, 0.00432609, 0.0043686, 0.00439287", \
            "0.00437666, 0.00427993, 0.00422837, 0.00417883, 0.0041583, 0.00417776, 0.00422285, 0.00427773, 0.00432782, 0.00436325", \
            "0.00512701, 0.00502735, 0.00488936, 0.00471729, 0.00454074, 0.00443022, 0.00436285, 0.00433977, 0.00434454, 0.00436053", \
            "0.00682096, 0.00664725, 0.00653775, 0.00616662, 0.00572712, 0.00538433, 0.00507655, 0.00482827, 0.00465573, 0.00454552" \
          );
        }
        fall_power (energy_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000231384, -0.000124669, -7.58762e-05, -3.32358e-05, -1.14546e-06, 9.85023e-06, 1.46801e-05, 2.10789e-05, 2.55255e-05, 2.78662e-05", \
            "-0.000356351, -0.000235454, -0.000167897, -9.7391e-05, -3.89803e-05, -9.4149e-06, 5.98333e-06, 1.84572e-05, 2.62715e-05, 3.11725e-05", \
            "-0.000420061, -0.000306964, -0.000234656, -0.000151878, -7.59393e-05, -3.2652e-05, -5.86469e-06, 1.25918e-05, 2.4058e-05, 3.13423e-05", \
            "-0.000472572, -0.000387182, -0.000319893, -0.000229999, -0.000136553, -7.70561e-05, -3.4598e-05, -5.9511e-06, 1.26676e-05, 2.43024e-05", \
            "-0.00047219, -0.000430738, -0.000388111, -0.000314954, -0.000217729, -0.000143417, -8.31855e-05, -3.89441e-05, -8.85455e-06, 1.06737e-05", \
            "-0.000355971, -0.000370591, -0.000367324, -0.000342643, -0.000282038, -0.000214981, -0.000146188, -8.68942e-05, -4.2154e-05, -1.11742e-05", \
            "4.45715e-06, -8.4111e-05, -0.000134469, -0.000186774, -0.000216923, -0.000208763, -0.000174044, -0.000124938, -7.64192e-05, -3.70397e-05", \
            "0.000893389, 0.000686943, 0.000557834, 0.000390327, 0.000208562, 8.67233e-05, 2.78638e-06, -3.67693e-05, -4.05185e-05, -2.59701e-05", \
            "0.00296046, 0.00252953, 0.00225309, 0.00190282, 0.00147473, 0.00112587, 0.000799422, 0.000523386, 0.000321645, 0.000194015" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0370018, 0.0499269, 0.0624437, 0.0870402, 0.135626, 0.202823, 0.314478, 0.50097, 0.811593, 1.3292", \
            "0.0453507, 0.0583898, 0.0709999, 0.0957272, 0.144487, 0.211913, 0.32298, 0.509522, 0.820184, 1.33781", \
            "0.0539932, 0.0670228, 0.0796669, 0.104463, 0.153331, 0.220855, 0.332042, 0.518326, 0.82901, 1.34663", \
            "0.0703221, 0.0845706, 0.0972116, 0.122053, 0.171025, 0.238673, 0.350074, 0.536489, 0.84717, 1.36481", \
            "0.0943153, 0.114865, 0.131098, 0.157244, 0.206269, 0.274021, 0.385573, 0.572097, 0.882833, 1.4005", \
            "0.127454, 0.157924, 0.182083, 0.220382, 0.277329, 0.345165, 0.456809, 0.64338, 0.954153, 1.47184", \
            "0.169808, 0.215047, 0.251342, 0.309322, 0.395475, 0.484403, 0.599834, 0.78638, 1.09708, 1.61473", \
            "0.219903, 0.28553, 0.339187, 0.426162, 0.557188, 0.693088, 0.861821, 1.07248, 1.38317, 1.90058", \
            "0.273839, 0.366641, 0.44351, 0.570403, 0.765911, 0.972491, 1.23124, 1.55324, 1.94873, 2.4733" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282449, 0.0456474, 0.0630285, 0.0977508, 0.1671, 0.263641, 0.423212, 0.690109, 1.13504, 1.87641", \
            "0.0282034, 0.0456594, 0.0630278, 0.0977475, 0.167091, 0.263643, 0.423169, 0.69014, 1.13505, 1.87641", \
            "0.0299199, 0.0458767, 0.0630552, 0.0977566, 0.167103, 0.263598, 0.423215, 0.690226, 1.13507, 1.87643", \
            "0.0375476, 0.0506195, 0.0654803, 0.0979706, 0.167085, 0.263626, 0.423218, 0.690183, 1.13503, 1.87643", \
            "0.0551004, 0.0682544, 0.0796008, 0.106352, 0.16853, 0.263644, 0.423136, 0.690206, 1.13507, 1.87643", \
            "0.0841354, 0.102987, 0.117523, 0.140864, 0.189706, 0.271539, 0.423315, 0.69022, 1.13507, 1.87643", \
            "0.130147, 0.159167, 0.181, 0.214812, 0.26503, 0.327222, 0.451878, 0.694363, 1.13507, 1.87643", \
            "0.200638, 0.245929, 0.280292, 0.33264, 0.407678, 0.484571, 0.585021, 0.775923, 1.15838, 1.87642", \
            "0.309343, 0.37845, 0.431701, 0.514077, 0.632004, 0.749517, 0.893255, 1.0758, 1.36586, 1.96423" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0534096, 0.0730861, 0.092321, 0.130373, 0.20591, 0.311126, 0.485235, 0.776702, 1.26244, 2.07198", \
            "0.0615013, 0.0813669, 0.100772, 0.139045, 0.214817, 0.319919, 0.493504, 0.785041, 1.27081, 2.08038", \
            "0.0694031, 0.0892755, 0.108754, 0.147188, 0.223289, 0.328875, 0.502466, 0.794031, 1.27983, 2.08941", \
            "0.0847434, 0.104545, 0.124036, 0.162575, 0.238881, 0.344541, 0.51888, 0.810518, 1.29638, 2.10599", \
            "0.109396, 0.133442, 0.153946, 0.192527, 0.269004, 0.374876, 0.549396, 0.841192, 1.32715, 2.13683", \
            "0.145307, 0.17848, 0.205534, 0.251215, 0.329293, 0.435399, 0.610189, 0.902213, 1.38836, 2.19818", \
            "0.192482, 0.242396, 0.281607, 0.344655, 0.44352, 0.556651, 0.731908, 1.02429, 1.51075, 2.3208", \
            "0.251785, 0.326836, 0.385729, 0.479012, 0.619011, 0.769525, 0.972212, 1.26816, 1.75522, 2.5657", \
            "0.335307, 0.44172, 0.526794, 0.663601, 0.869671, 1.08617, 1.36393, 1.73306, 2.24361, 3.05536" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0327363, 0.0577686, 0.0827861, 0.132782, 0.232746, 0.371964, 0.602129, 0.987427, 1.62962, 2.70007", \
            "0.0327434, 0.0577833, 0.0827775, 0.132774, 0.23274, 0.371961, 0.602122, 0.987417, 1.62964, 2.70006", \
            "0.0327766, 0.0577836, 0.082791, 0.13278, 0.232721, 0.371914, 0.602129, 0.987429, 1.62962, 2.70007", \
            "0.0351505, 0.0583006, 0.0828079, 0.132774, 0.232686, 0.371909, 0.60212, 0.987427, 1.62964, 2.70007", \
            "0.0457424, 0.0663589, 0.0879955, 0.134266, 0.232738, 0.371907, 0.602044, 0.987382, 1.62966, 2.70006", \
            "0.0673164, 0.0905811, 0.111362, 0.150893, 0.239137, 0.372468, 0.60213, 0.987431, 1.62962, 2.70007", \
            "0.108554, 0.137232, 0.161256, 0.203579, 0.280283, 0.396209, 0.608274, 0.987426, 1.62964, 2.70007", \
            "0.180408, 0.219137, 0.250635, 0.302796, 0.389376, 0.496701, 0.67446, 1.01395, 1.63084, 2.70005", \
            "0.291839, 0.348793, 0.394828, 0.468888, 0.582466, 0.709899, 0.893125, 1.17996, 1.7172, 2.71527" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00541825, 0.00549626, 0.00553772, 0.00558377, 0.00562859, 0.0056567, 0.0056915, 0.00571928, 0.00574183, 0.00576102", \
            "0.00532152, 0.00541806, 0.00547289, 0.00553523, 0.0055908, 0.00563567, 0.00566907, 0.00569896, 0.00572504, 0.00574584", \
            "0.00527085, 0.00536559, 0.00542642, 0.00549874, 0.00556958, 0.00561742, 0.00565768, 0.00569157, 0.00571911, 0.00574115", \
            "0.00523602, 0.00531106, 0.00536787, 0.00544521, 0.00552962, 0.0055881, 0.00563731, 0.00567802, 0.00570988, 0.00573458", \
            "0.00524633, 0.00529235, 0.00533043, 0.00539357, 0.0054782, 0.00554641, 0.00560668, 0.00565637, 0.00569506, 0.0057244", \
            "0.00534962, 0.00535945, 0.00537144, 0.00539826, 0.00545075, 0.00550832, 0.00557063, 0.00562859, 0.00567544, 0.005711", \
            "0.00566096, 0.00562098, 0.00559312, 0.00556173, 0.005543, 0.00554938, 0.00557691, 0.00561809, 0.00566265, 0.00570035", \
            "0.00638757, 0.00631819, 0.00623088, 0.00610382, 0.00595569, 0.00585138, 0.00577486, 0.00573392, 0.00572241, 0.00572999", \
            "0.00787338, 0.00784824, 0.00778919, 0.00752011, 0.00715111, 0.00683662, 0.00653876, 0.00628425, 0.00609331, 0.0059638" \
          );
        }
        fall_power (energy_9x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000135844, -6.76608e-05, -3.61619e-05, -9.11897e-06, 1.6252e-05, 1.83173e-05, 2.17279e-05, 2.61982e-05, 2.91416e-05, 3.098e-05", \
            "-0.000232578, -0.000147351, -0.000101343, -5.32673e-05, -1.33272e-05, 6.40965e-06, 1.7659e-05, 2.62066e-05, 3.15852e-05, 3.47727e-05", \
            "-0.000289682, -0.000203146, -0.000151381, -9.25425e-05, -4.02069e-05, -1.0062e-05, 8.1133e-06, 2.11355e-05, 2.94411e-05, 3.46082e-05", \
            "-0.000352958, -0.000276078, -0.000222747, -0.000155328, -8.6146e-05, -4.31091e-05, -1.30162e-05, 7.70797e-06, 2.10305e-05, 2.94657e-05", \
            "-0.000405699, -0.000346925, -0.00030175, -0.000235206, -0.000155314, -9.73348e-05, -5.1756e-05, -1.83193e-05, 4.21303e-06, 1.88266e-05", \
            "-0.000421102, -0.000386357, -0.000356811, -0.000307825, -0.000235919, -0.000171461, -0.000111177, -6.14659e-05, -2.49417e-05, -5.85268e-08", \
            "-0.000309233, -0.000317553, -0.000315096, -0.00030185, -0.000268438, -0.000224986, -0.000170759, -0.000114442, -6.56488e-05, -2.85244e-05", \
            "0.000248504, 0.000110032, 4.64196e-05, -2.49827e-05, -8.738e-05, -0.000116924, -0.000123843, -0.000108049, -7.78758e-05, -4.48844e-05", \
            "0.00191602, 0.001559, 0.0013117, 0.00104717, 0.000752691, 0.000536546, 0.000352298, 0.000210329, 0.000117402, 6.7421e-05" \
          );
        }
      }
    }
  }
}
