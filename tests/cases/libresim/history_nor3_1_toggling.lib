/* udvolt_nor3_1 of lib/udvolt__tt_025C_1v80.lib at 5864552 with udvolt_history_ns: written by tests/cases/libresim/make_history_case.py */
library (udvolt__tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VDDH, 1.8);
  voltage_map (VDDL, 0.4);
  voltage_map (VSS, 0);
  define (udvolt_history_ns, cell, float);
  lu_table_template (udvolt_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
    index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
  }
  power_lut_template (udvolt_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
    index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
  }
  power_lut_template (udvolt_power_in_7) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
  }
  cell (udvolt_nor3_1) {
    udvolt_history_ns : 10;
    area : 7.5072;
    cell_leakage_power : 0.1166;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.00061346;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.19132;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.21285;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.00486;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.50438;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.0071562;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.0071559;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.0044476;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0026622;
      rise_capacitance : 0.0026622;
      fall_capacitance : 0.0026622;
      max_transition : 1.5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!B&C";
        related_pg_pin : VDDH;
        rise_power (udvolt_power_in_7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          values ("-0.0018367, -0.0018377, -0.0018383, -0.0018382, -0.0018383, -0.0018382, -0.001838");
        }
        fall_power (udvolt_power_in_7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          values ("0.00183, 0.00183, 0.00183, 0.00183, 0.00183, 0.00183, 0.00183");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0026896;
      rise_capacitance : 0.0026875;
      fall_capacitance : 0.0026916;
      max_transition : 1.5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!A&C";
        related_pg_pin : VDDH;
        rise_power (udvolt_power_in_7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          values ("-0.002044, -0.0020451, -0.0020458, -0.0020459, -0.0020464, -0.0020472, -0.0020491");
        }
        fall_power (udvolt_power_in_7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          values ("0.0026839, 0.0026853, 0.0026859, 0.0026854, 0.0026843, 0.0026814, 0.0026747");
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0026381;
      rise_capacitance : 0.0026356;
      fall_capacitance : 0.0026406;
      max_transition : 1.5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!A&B";
        related_pg_pin : VDDH;
        rise_power (udvolt_power_in_7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          values ("-0.0032778, -0.0034994, -0.003669, -0.0037472, -0.0037772, -0.0037931, -0.0038048");
        }
        fall_power (udvolt_power_in_7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          values ("0.0039002, 0.0039016, 0.0039025, 0.0039023, 0.0039024, 0.0039025, 0.0039024");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "(!A&!B&!C)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.054676;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&!C";
        cell_rise (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.065184, 0.080193, 0.12053, 0.2227, 0.49038, 1.1955, 3.0535", \
            "0.066503, 0.081493, 0.12208, 0.22494, 0.4934, 1.199, 3.0573", \
            "0.074206, 0.088744, 0.12883, 0.2317, 0.5009, 1.2073, 3.066", \
            "0.097918, 0.11124, 0.14963, 0.2511, 0.5198, 1.2268, 3.0862", \
            "0.1375, 0.15682, 0.20262, 0.30232, 0.5679, 1.2734, 3.133", \
            "0.19472, 0.22151, 0.28618, 0.41903, 0.68839, 1.3873, 3.2434", \
            "0.28973, 0.32432, 0.40974, 0.59339, 0.95648, 1.6661, 3.5079");
        }
        rise_transition (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.087853, 0.1082, 0.16335, 0.30491, 0.6791, 1.6674, 4.272", \
            "0.087313, 0.10788, 0.16327, 0.30492, 0.67914, 1.6677, 4.2722", \
            "0.085515, 0.10662, 0.16295, 0.3049, 0.67905, 1.6675, 4.2721", \
            "0.093752, 0.11139, 0.16271, 0.30473, 0.67905, 1.6673, 4.2723", \
            "0.12325, 0.14365, 0.18715, 0.31096, 0.67903, 1.6674, 4.2723", \
            "0.1673, 0.19262, 0.25327, 0.37694, 0.69738, 1.6672, 4.2721", \
            "0.24444, 0.27637, 0.35591, 0.52369, 0.85184, 1.7032, 4.2723");
        }
        cell_fall (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.018, 0.020698, 0.027949, 0.04642, 0.095012, 0.22319, 0.56102", \
            "0.02281, 0.025543, 0.032875, 0.05145, 0.10012, 0.22833, 0.56619", \
            "0.032171, 0.035881, 0.044315, 0.062937, 0.11169, 0.23996, 0.57783", \
            "0.043766, 0.049681, 0.063082, 0.088511, 0.13826, 0.2665, 0.60438", \
            "0.055373, 0.064674, 0.085853, 0.12607, 0.19673, 0.32781, 0.66544", \
            "0.06049, 0.074992, 0.108, 0.17096, 0.2819, 0.46517, 0.80688", \
            "0.039894, 0.062427, 0.11379, 0.21176, 0.38469, 0.67102, 1.1309");
        }
        fall_transition (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.012793, 0.016172, 0.025458, 0.049545, 0.11336, 0.28192, 0.72633", \
            "0.013173, 0.0163, 0.025462, 0.049549, 0.11337, 0.28191, 0.72633", \
            "0.018857, 0.021329, 0.028366, 0.049959, 0.11336, 0.28191, 0.72636", \
            "0.030939, 0.034643, 0.043237, 0.060849, 0.11527, 0.28192, 0.72633", \
            "0.0528, 0.058359, 0.071129, 0.096042, 0.14313, 0.286, 0.72638", \
            "0.093609, 0.10201, 0.1211, 0.15807, 0.22578, 0.34855, 0.73229", \
            "0.1722, 0.18509, 0.21416, 0.26942, 0.36961, 0.54392, 0.86353");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C";
        related_pg_pin : VDDH;
        rise_power (udvolt_power_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.010816, 0.010892, 0.011018, 0.011146, 0.011232, 0.011237, 0.011279", \
            "0.010562, 0.01064, 0.010793, 0.01099, 0.011151, 0.011202, 0.011266", \
            "0.010402, 0.010448, 0.010561, 0.010765, 0.011002, 0.01113, 0.011235", \
            "0.010484, 0.010487, 0.010512, 0.010606, 0.010812, 0.011004, 0.011175", \
            "0.011042, 0.011, 0.010918, 0.01082, 0.010797, 0.01089, 0.011089", \
            "0.012669, 0.012565, 0.012348, 0.011992, 0.011542, 0.011174, 0.01112", \
            "0.016911, 0.016687, 0.016232, 0.015489, 0.014393, 0.013065, 0.012013");
        }
        fall_power (udvolt_power_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("-0.0003119, -0.00025554, -0.00017411, -0.00010362, -6.2261e-05, -4.3484e-05, -3.6201e-05", \
            "-0.00041457, -0.00032959, -0.0001949, -6.3364e-05, 2.1251e-05, 6.1492e-05, 7.782e-05", \
            "-0.00058064, -0.00048193, -0.00030088, -9.3877e-05, 5.969e-05, 0.0001391, 0.00017287", \
            "-0.00075412, -0.00067213, -0.00049156, -0.00022822, 1.1801e-05, 0.00015393, 0.00021864", \
            "-0.00065222, -0.00064837, -0.00058388, -0.0003846, -0.00010249, 0.00011105, 0.00021988", \
            "0.00061079, 0.00044996, 0.00016484, -8.1499e-05, -5.6972e-05, 0.00011087, 0.00022987", \
            "0.0047839, 0.0044211, 0.00364, 0.0024046, 0.0011872, 0.00065789, 0.00049893");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&!C";
        cell_rise (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.092748, 0.10755, 0.1475, 0.24931, 0.51676, 1.2218, 3.0798", \
            "0.095115, 0.10994, 0.15013, 0.25247, 0.52051, 1.2259, 3.0841", \
            "0.10379, 0.11843, 0.1584, 0.26088, 0.52957, 1.2356, 3.0941", \
            "0.1243, 0.13889, 0.17852, 0.28053, 0.5493, 1.256, 3.1152", \
            "0.1586, 0.17727, 0.22365, 0.32733, 0.59571, 1.3027, 3.1626", \
            "0.21164, 0.23757, 0.29934, 0.42843, 0.70635, 1.4127, 3.2727", \
            "0.30822, 0.34255, 0.42595, 0.60052, 0.94734, 1.6733, 3.531");
        }
        rise_transition (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.088796, 0.10873, 0.16347, 0.30492, 0.6791, 1.6677, 4.2723", \
            "0.088823, 0.10876, 0.16346, 0.30496, 0.67908, 1.6677, 4.2719", \
            "0.088921, 0.10879, 0.16348, 0.30497, 0.67913, 1.6673, 4.2721", \
            "0.093078, 0.11154, 0.16399, 0.30496, 0.67904, 1.6675, 4.2722", \
            "0.11873, 0.13516, 0.18045, 0.31021, 0.67905, 1.6671, 4.2722", \
            "0.16776, 0.18773, 0.23852, 0.35685, 0.69252, 1.6671, 4.2721", \
            "0.24426, 0.2697, 0.33491, 0.47976, 0.80038, 1.6916, 4.272");
        }
        cell_fall (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.021986, 0.02488, 0.032513, 0.051478, 0.10052, 0.22901, 0.56704", \
            "0.026867, 0.029747, 0.037386, 0.056379, 0.10545, 0.23395, 0.57198", \
            "0.038025, 0.041205, 0.048832, 0.067774, 0.11687, 0.2454, 0.58344", \
            "0.054073, 0.05902, 0.070704, 0.094093, 0.14338, 0.27186, 0.60988", \
            "0.072872, 0.080574, 0.098865, 0.13549, 0.2029, 0.33315, 0.67091", \
            "0.089514, 0.10137, 0.12968, 0.18677, 0.29217, 0.47146, 0.81237", \
            "0.088015, 0.10624, 0.14985, 0.23813, 0.40192, 0.68141, 1.137");
        }
        fall_transition (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.017376, 0.020789, 0.030087, 0.054091, 0.11783, 0.28648, 0.73105", \
            "0.017138, 0.020554, 0.029983, 0.054069, 0.11783, 0.28645, 0.73102", \
            "0.0212, 0.02382, 0.031671, 0.054145, 0.11783, 0.28646, 0.73097", \
            "0.033912, 0.037399, 0.045637, 0.063499, 0.11928, 0.28646, 0.731", \
            "0.056375, 0.061679, 0.074014, 0.09843, 0.14558, 0.29011, 0.73099", \
            "0.096544, 0.1048, 0.12377, 0.16067, 0.22808, 0.35116, 0.73661", \
            "0.17051, 0.18371, 0.21354, 0.27012, 0.37168, 0.5462, 0.8665");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C";
        related_pg_pin : VDDH;
        rise_power (udvolt_power_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.013047, 0.013102, 0.013193, 0.013289, 0.013355, 0.01335, 0.013389", \
            "0.012845, 0.012903, 0.013019, 0.013168, 0.013292, 0.013323, 0.013379", \
            "0.012679, 0.012721, 0.012817, 0.012983, 0.013172, 0.013265, 0.013355", \
            "0.012584, 0.01261, 0.012669, 0.01279, 0.012988, 0.013152, 0.013301", \
            "0.012562, 0.012575, 0.012605, 0.012672, 0.012805, 0.01298, 0.013198", \
            "0.013165, 0.013116, 0.013029, 0.012929, 0.012871, 0.012888, 0.01307", \
            "0.016, 0.015821, 0.015465, 0.014921, 0.014237, 0.013604, 0.013283");
        }
        fall_power (udvolt_power_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.0017103, 0.0017153, 0.0017229, 0.0017301, 0.0017345, 0.0017365, 0.0017365", \
            "0.0016308, 0.0016473, 0.0016745, 0.0017022, 0.001721, 0.0017301, 0.0017332", \
            "0.0014553, 0.0014897, 0.0015531, 0.0016274, 0.001684, 0.0017138, 0.0017261", \
            "0.0012229, 0.0012669, 0.001359, 0.0014898, 0.001609, 0.0016802, 0.0017123", \
            "0.0011779, 0.0011946, 0.0012473, 0.0013645, 0.0015195, 0.0016358, 0.0016938", \
            "0.0019897, 0.0019236, 0.0017991, 0.0016672, 0.0016333, 0.0016807, 0.0017175", \
            "0.0050354, 0.0048534, 0.0044425, 0.0037405, 0.0029038, 0.0023287, 0.0020418");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&!B";
        cell_rise (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.10379, 0.11857, 0.1585, 0.26028, 0.52771, 1.2327, 3.0908", \
            "0.1072, 0.12201, 0.16217, 0.26447, 0.53248, 1.2379, 3.096", \
            "0.11648, 0.13113, 0.1711, 0.27355, 0.54221, 1.2482, 3.1067", \
            "0.136, 0.15052, 0.19012, 0.29214, 0.5609, 1.2676, 3.1267", \
            "0.16809, 0.18503, 0.22849, 0.33095, 0.59915, 1.306, 3.1659", \
            "0.21124, 0.23339, 0.28786, 0.40886, 0.6848, 1.3911, 3.2513", \
            "0.28479, 0.31467, 0.38678, 0.53996, 0.86654, 1.5916, 3.4496");
        }
        rise_transition (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.088801, 0.10873, 0.16349, 0.30496, 0.67915, 1.668, 4.2723", \
            "0.08883, 0.10875, 0.16346, 0.30493, 0.67914, 1.6675, 4.272", \
            "0.08891, 0.10879, 0.16347, 0.30493, 0.67907, 1.6674, 4.2722", \
            "0.090315, 0.10962, 0.16364, 0.30492, 0.67907, 1.6676, 4.272", \
            "0.10772, 0.12501, 0.17403, 0.30816, 0.67904, 1.6671, 4.2722", \
            "0.1488, 0.1674, 0.21755, 0.34297, 0.69022, 1.6672, 4.272", \
            "0.23082, 0.25105, 0.3059, 0.44076, 0.77539, 1.6912, 4.272");
        }
        cell_fall (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.0215, 0.02475, 0.033217, 0.053581, 0.10418, 0.23379, 0.5725", \
            "0.026644, 0.029778, 0.038088, 0.058335, 0.10889, 0.23851, 0.57722", \
            "0.038863, 0.042095, 0.049929, 0.069728, 0.12016, 0.24977, 0.58848", \
            "0.057547, 0.062366, 0.07379, 0.096794, 0.14665, 0.27614, 0.61481", \
            "0.081261, 0.088535, 0.10593, 0.1412, 0.20714, 0.33742, 0.6758", \
            "0.10605, 0.117, 0.14343, 0.19773, 0.29995, 0.47661, 0.81729", \
            "0.11891, 0.13531, 0.17518, 0.258, 0.41583, 0.69031, 1.1425");
        }
        fall_transition (udvolt_delay_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.020267, 0.024151, 0.034267, 0.059037, 0.12282, 0.29106, 0.73556", \
            "0.01985, 0.023574, 0.033801, 0.058791, 0.12275, 0.29109, 0.73548", \
            "0.024088, 0.026879, 0.035175, 0.058414, 0.12264, 0.29105, 0.73548", \
            "0.037929, 0.041243, 0.049092, 0.066952, 0.12358, 0.29104, 0.73548", \
            "0.061679, 0.066684, 0.0784, 0.1019, 0.14862, 0.29428, 0.73546", \
            "0.10338, 0.11114, 0.12917, 0.16484, 0.23107, 0.35394, 0.74082", \
            "0.17913, 0.19142, 0.21967, 0.27456, 0.37493, 0.54868, 0.86934");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B";
        related_pg_pin : VDDH;
        rise_power (udvolt_power_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.015073, 0.015126, 0.015214, 0.015307, 0.015371, 0.015365, 0.015404", \
            "0.014874, 0.014931, 0.015043, 0.015189, 0.01531, 0.015339, 0.015394", \
            "0.014707, 0.014748, 0.014843, 0.015006, 0.015191, 0.015281, 0.01537", \
            "0.014597, 0.014624, 0.014687, 0.01481, 0.015008, 0.015169, 0.015317", \
            "0.014533, 0.01455, 0.01459, 0.014669, 0.014814, 0.014994, 0.015213", \
            "0.014719, 0.014708, 0.014693, 0.014693, 0.014739, 0.014835, 0.015058", \
            "0.017057, 0.016884, 0.016553, 0.016101, 0.015627, 0.015254, 0.015123");
        }
        fall_power (udvolt_power_7x7) {
          index_1 ("0.01, 0.023, 0.0531, 0.1225, 0.2823, 0.6507, 1.5");
          index_2 ("0.0005, 0.0013, 0.0035, 0.0092, 0.0243, 0.0642, 0.1694");
          values ("0.0036271, 0.0036277, 0.0036286, 0.0036295, 0.0036296, 0.003629, 0.0036268", \
            "0.0034864, 0.0034896, 0.0034949, 0.0035005, 0.0035039, 0.003505, 0.0035036", \
            "0.0033117, 0.0033224, 0.003342, 0.0033652, 0.0033825, 0.0033913, 0.0033933", \
            "0.0031278, 0.0031457, 0.0031827, 0.0032346, 0.0032812, 0.0033089, 0.00332", \
            "0.003098, 0.0031023, 0.0031194, 0.0031615, 0.0032192, 0.003262, 0.003281", \
            "0.0038205, 0.0037636, 0.0036505, 0.003505, 0.0033954, 0.0033429, 0.0033129", \
            "0.0068371, 0.0066656, 0.0062738, 0.0055924, 0.0047447, 0.0040758, 0.0036798");
        }
      }
    }
  }
}
