/* rhbd_ss_1p08V_125C: written by rhbd.liberty from the rhbd.characterise records. Do not edit. */
library (rhbd_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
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
  operating_conditions (rhbd_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : rhbd_ss_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  cell (rhbd_buf_x2) {
    area : 22.5792;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 873.425;
    leakage_power () {
      when : "!A";
      value : 1058.49;
    }
    leakage_power () {
      when : "A";
      value : 688.36;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00296342;
      rise_capacitance : 0.00296341;
      fall_capacitance : 0.00296343;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0862532, 0.141308, 0.175759, 0.231946, 0.325458, 0.480933, 0.739823", \
            "0.121886, 0.176548, 0.211067, 0.267378, 0.361016, 0.516568, 0.775517", \
            "0.156908, 0.211219, 0.245715, 0.302073, 0.395798, 0.551452, 0.810449", \
            "0.213124, 0.269632, 0.303799, 0.359797, 0.453334, 0.608953, 0.867976", \
            "0.292647, 0.356099, 0.390229, 0.445842, 0.538904, 0.693775, 0.952383", \
            "0.40022, 0.47814, 0.513686, 0.568801, 0.66079, 0.815023, 1.07289", \
            "0.543847, 0.643859, 0.685708, 0.743432, 0.834414, 0.986973, 1.24346" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288331, 0.0940596, 0.141656, 0.221022, 0.354291, 0.576569, 0.947115", \
            "0.0289356, 0.0941663, 0.141765, 0.221105, 0.354359, 0.576611, 0.947129", \
            "0.0305822, 0.0942939, 0.141788, 0.221196, 0.354491, 0.576674, 0.947194", \
            "0.0402988, 0.0970006, 0.143025, 0.221561, 0.354594, 0.577025, 0.947397", \
            "0.0578762, 0.106673, 0.149221, 0.224947, 0.356153, 0.577526, 0.94796", \
            "0.085796, 0.128979, 0.164937, 0.234421, 0.361658, 0.580805, 0.950042", \
            "0.127837, 0.173087, 0.20189, 0.259862, 0.376176, 0.588948, 0.955389" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0929122, 0.144871, 0.174923, 0.223146, 0.302897, 0.43519, 0.655285", \
            "0.127445, 0.179203, 0.209342, 0.257662, 0.337493, 0.469837, 0.689968", \
            "0.161251, 0.212928, 0.243119, 0.291516, 0.371443, 0.503838, 0.724015", \
            "0.215141, 0.269574, 0.299837, 0.348005, 0.427779, 0.560153, 0.78027", \
            "0.288807, 0.349903, 0.380916, 0.429376, 0.509031, 0.640772, 0.860439", \
            "0.382901, 0.456465, 0.489693, 0.538861, 0.617992, 0.749285, 0.968549", \
            "0.497511, 0.589956, 0.628987, 0.682016, 0.761883, 0.892061, 1.10987" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0306337, 0.0830658, 0.120328, 0.182915, 0.288726, 0.465738, 0.761022", \
            "0.0307294, 0.0831709, 0.120431, 0.183045, 0.288807, 0.465791, 0.761047", \
            "0.032062, 0.0834355, 0.120553, 0.183103, 0.28896, 0.465915, 0.761124", \
            "0.0415202, 0.0874446, 0.122824, 0.184058, 0.289155, 0.466207, 0.761327", \
            "0.0589333, 0.0992394, 0.131738, 0.190059, 0.292365, 0.46756, 0.761995", \
            "0.087004, 0.122871, 0.150537, 0.203112, 0.300891, 0.473099, 0.765158", \
            "0.129434, 0.165942, 0.188841, 0.232621, 0.320281, 0.484603, 0.772961" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00721627, 0.00791362, 0.00802994, 0.00810765, 0.00815531, 0.00818274, 0.00819759", \
            "0.00698155, 0.00755995, 0.00770181, 0.0078177, 0.00790356, 0.00795993, 0.00799304", \
            "0.00688837, 0.00738964, 0.00753859, 0.00767638, 0.00778886, 0.00786672, 0.00792186", \
            "0.0069217, 0.00730588, 0.00744943, 0.00759639, 0.00773107, 0.00784079, 0.00790814", \
            "0.00723658, 0.00745572, 0.00757475, 0.00770697, 0.00784693, 0.00797631, 0.00807865", \
            "0.00815597, 0.00809028, 0.0081677, 0.00827428, 0.00840557, 0.00852599, 0.00865057", \
            "0.010358, 0.0097647, 0.00977101, 0.00981938, 0.00990637, 0.0100205, 0.0101486" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106419, 0.0113518, 0.0114568, 0.0115279, 0.0115737, 0.0116022, 0.01162", \
            "0.0104099, 0.0110373, 0.0111732, 0.0112781, 0.0113509, 0.0113983, 0.0114282", \
            "0.0103198, 0.0108766, 0.01103, 0.0111619, 0.0112632, 0.0113324, 0.0113779", \
            "0.0103598, 0.0107882, 0.0109446, 0.011096, 0.0112256, 0.0113234, 0.0113905", \
            "0.0106889, 0.0109102, 0.0110469, 0.0111983, 0.0113452, 0.0114694, 0.0115627", \
            "0.0116317, 0.0115071, 0.0115973, 0.011722, 0.0118646, 0.0120021, 0.0121175", \
            "0.0138432, 0.0131308, 0.013137, 0.0131995, 0.0133051, 0.0134323, 0.0135573" \
          );
        }
      }
    }
  }
  cell (rhbd_dffdice_x1) {
    area : 262.483;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    cell_leakage_power : 10313.6;
    leakage_power () {
      when : "!Q";
      value : 10484.8;
    }
    leakage_power () {
      when : "Q";
      value : 10142.4;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00320299;
      rise_capacitance : 0.00320298;
      fall_capacitance : 0.003203;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0256037, 0.0254634, 0.0253655, 0.0252587, 0.02529, 0.0257131, 0.0271638");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0308653, 0.0307354, 0.0306586, 0.0305804, 0.0306457, 0.0310914, 0.032472");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00345219;
      rise_capacitance : 0.00352215;
      fall_capacitance : 0.00338223;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.457871, 0.608125, 1.0796", \
            "0.284687, 0.434941, 0.906414", \
            "0.0355781, 0.185832, 0.638232" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.826934, 0.985, 1.56479", \
            "0.68125, 0.839316, 1.4191", \
            "0.343152, 0.496381, 1.07617" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.261807, -0.41125, -0.884656", \
            "-0.172187, -0.321631, -0.785361", \
            "0.0423984, -0.107045, -0.551703" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.593963, -0.745938, -1.31786", \
            "-0.45625, -0.608225, -1.18498", \
            "-0.117887, -0.274699, -0.851459" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.435986, 0.554596, 0.623864, 0.736173, 0.923137, 1.23418, 1.75203", \
            "0.47194, 0.590545, 0.659813, 0.772123, 0.959092, 1.27009, 1.78809", \
            "0.508051, 0.626656, 0.695924, 0.808234, 0.995199, 1.30623, 1.82419", \
            "0.580828, 0.699442, 0.768712, 0.881021, 1.06798, 1.379, 1.89691", \
            "0.714916, 0.833589, 0.902851, 1.01515, 1.20211, 1.51307, 2.03111", \
            "0.920143, 1.03908, 1.10834, 1.2206, 1.40755, 1.71857, 2.23664", \
            "1.20912, 1.32879, 1.39808, 1.51034, 1.69725, 2.0083, 2.52629" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047804, 0.174024, 0.26642, 0.422863, 0.6883, 1.13276, 1.87437", \
            "0.0478182, 0.174017, 0.266421, 0.422915, 0.688416, 1.13297, 1.87422", \
            "0.0478091, 0.174019, 0.266414, 0.422868, 0.688384, 1.13298, 1.87441", \
            "0.0478146, 0.17406, 0.266466, 0.422971, 0.688388, 1.13267, 1.8746", \
            "0.047873, 0.174112, 0.266475, 0.422947, 0.68841, 1.13298, 1.87436", \
            "0.048122, 0.174283, 0.26646, 0.423146, 0.688569, 1.13315, 1.87479", \
            "0.048984, 0.174711, 0.266707, 0.423302, 0.688594, 1.13288, 1.87514" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.43199, 0.56241, 0.625868, 0.723856, 0.883503, 1.14785, 1.58788", \
            "0.467982, 0.598391, 0.661851, 0.759836, 0.919483, 1.18383, 1.62385", \
            "0.504151, 0.634539, 0.697997, 0.79598, 0.955632, 1.21998, 1.66001", \
            "0.577015, 0.707339, 0.770794, 0.868777, 1.02841, 1.29276, 1.73281", \
            "0.71192, 0.841808, 0.905235, 1.00322, 1.16287, 1.42726, 1.86729", \
            "0.921108, 1.0497, 1.11304, 1.21102, 1.37072, 1.63513, 2.07519", \
            "1.21931, 1.3457, 1.40892, 1.50687, 1.66661, 1.93107, 2.37118" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0666993, 0.161546, 0.230214, 0.349544, 0.556666, 0.908933, 1.4994", \
            "0.0666948, 0.161532, 0.230194, 0.349556, 0.556749, 0.908943, 1.4992", \
            "0.0666787, 0.161515, 0.230194, 0.349533, 0.556787, 0.908946, 1.49928", \
            "0.0666361, 0.161511, 0.230212, 0.349551, 0.55692, 0.908853, 1.49925", \
            "0.066379, 0.161338, 0.230145, 0.349516, 0.556929, 0.909041, 1.49928", \
            "0.065633, 0.16094, 0.229927, 0.349436, 0.556932, 0.908913, 1.49924", \
            "0.063809, 0.160272, 0.229564, 0.349299, 0.556969, 0.908848, 1.49999" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402914, 0.0456418, 0.0456884, 0.045755, 0.0458194, 0.045869, 0.0458937", \
            "0.0419743, 0.045645, 0.0456923, 0.0457581, 0.045823, 0.0458727, 0.0458978", \
            "0.0432089, 0.0456566, 0.045704, 0.0457703, 0.0458346, 0.0458835, 0.0459092", \
            "0.0448402, 0.0458027, 0.045849, 0.0459158, 0.0459772, 0.0460262, 0.0460519", \
            "0.0470223, 0.047004, 0.0470517, 0.0471159, 0.0471779, 0.0472212, 0.0472475", \
            "0.0497267, 0.0497312, 0.0497823, 0.0498391, 0.0499032, 0.0499468, 0.0499671", \
            "0.053899, 0.0540224, 0.0540694, 0.054128, 0.0541965, 0.0541984, 0.054244" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035476, 0.0415831, 0.041626, 0.0416952, 0.0417503, 0.041787, 0.0418107", \
            "0.0372718, 0.0415853, 0.0416303, 0.0416997, 0.0417548, 0.0417916, 0.041815", \
            "0.0387002, 0.0415945, 0.0416412, 0.0417108, 0.0417658, 0.041803, 0.0418266", \
            "0.0407307, 0.0417299, 0.0417799, 0.04185, 0.0419059, 0.0419431, 0.0419672", \
            "0.0432857, 0.0428734, 0.0429297, 0.0430015, 0.0430606, 0.0431009, 0.0431275", \
            "0.0457519, 0.0454889, 0.0455562, 0.045631, 0.0456958, 0.0457428, 0.0457751", \
            "0.0495832, 0.0496537, 0.0497214, 0.0497968, 0.0498669, 0.0499221, 0.0499629" \
          );
        }
      }
    }
  }
  cell (rhbd_dffdicecom_x1) {
    area : 228.614;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    cell_leakage_power : 10313;
    leakage_power () {
      when : "!Q";
      value : 10484.3;
    }
    leakage_power () {
      when : "Q";
      value : 10141.8;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00358943;
      rise_capacitance : 0.00358948;
      fall_capacitance : 0.00358937;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0264496, 0.0262765, 0.0261545, 0.026003, 0.0259785, 0.0263379, 0.0277395");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0301285, 0.0299645, 0.0298621, 0.0297413, 0.0297566, 0.0301555, 0.0315046");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00358148;
      rise_capacitance : 0.00362513;
      fall_capacitance : 0.00353784;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.296406, 0.445, 0.919312", \
            "0.191875, 0.340469, 0.800268", \
            "-0.00341016, 0.145184, 0.58591" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.727748, 0.886562, 1.46948", \
            "0.582813, 0.741627, 1.32454", \
            "0.239184, 0.39316, 0.969721" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.213367, -0.363438, -0.819676", \
            "-0.132812, -0.279564, -0.721289", \
            "0.0770547, -0.0696973, -0.505064" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.543217, -0.698125, -1.27887", \
            "-0.405625, -0.560533, -1.14128", \
            "-0.0485742, -0.20832, -0.789066" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.428499, 0.54836, 0.61767, 0.729943, 0.916877, 1.22778, 1.74572", \
            "0.464274, 0.584135, 0.653449, 0.765722, 0.952657, 1.26356, 1.78146", \
            "0.500268, 0.620128, 0.689442, 0.801721, 0.988652, 1.29957, 1.81747", \
            "0.572933, 0.692816, 0.762132, 0.874412, 1.06134, 1.37226, 1.89014", \
            "0.707761, 0.827744, 0.897064, 1.00933, 1.19625, 1.50717, 2.02509", \
            "0.915552, 1.03602, 1.10534, 1.2176, 1.40451, 1.71546, 2.23339", \
            "1.20825, 1.33, 1.3994, 1.51166, 1.69854, 2.00949, 2.52741" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0445062, 0.171441, 0.263679, 0.420233, 0.685656, 1.13016, 1.87182", \
            "0.0445134, 0.171446, 0.263681, 0.420245, 0.685578, 1.13022, 1.87173", \
            "0.0445134, 0.171447, 0.263759, 0.420253, 0.685546, 1.13025, 1.87185", \
            "0.044531, 0.171455, 0.26374, 0.420262, 0.68564, 1.1303, 1.87189", \
            "0.044619, 0.1715, 0.263799, 0.420141, 0.685818, 1.13007, 1.87141", \
            "0.045072, 0.1718, 0.263931, 0.420521, 0.685845, 1.13042, 1.87183", \
            "0.046362, 0.172542, 0.264336, 0.42049, 0.685657, 1.13049, 1.8723" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.426864, 0.560198, 0.623681, 0.721656, 0.881288, 1.14564, 1.58559", \
            "0.462713, 0.596026, 0.659507, 0.757485, 0.917112, 1.18146, 1.62146", \
            "0.49886, 0.632117, 0.6956, 0.793575, 0.953209, 1.21753, 1.65751", \
            "0.571919, 0.705035, 0.768507, 0.866481, 1.02611, 1.29047, 1.73044", \
            "0.708235, 0.840746, 0.904176, 1.00214, 1.16179, 1.42613, 1.86614", \
            "0.92129, 1.05214, 1.11546, 1.21341, 1.37308, 1.63749, 2.07754", \
            "1.22568, 1.35381, 1.41696, 1.51485, 1.67453, 1.93898, 2.37909" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0640314, 0.159398, 0.22793, 0.347093, 0.554441, 0.906238, 1.49711", \
            "0.0640284, 0.159353, 0.227924, 0.347043, 0.554451, 0.90642, 1.49662", \
            "0.0639809, 0.159372, 0.227905, 0.347003, 0.554375, 0.906605, 1.4972", \
            "0.0638896, 0.159281, 0.227881, 0.347009, 0.554231, 0.906327, 1.49728", \
            "0.063478, 0.159062, 0.227729, 0.346983, 0.55448, 0.906582, 1.49727", \
            "0.062522, 0.158473, 0.227427, 0.346878, 0.554477, 0.906727, 1.49752", \
            "0.060375, 0.157557, 0.226846, 0.346611, 0.554105, 0.906677, 1.49712" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0379879, 0.0423936, 0.0424091, 0.0424675, 0.0425202, 0.0425483, 0.0425532", \
            "0.0395822, 0.0423967, 0.0424134, 0.0424708, 0.0425236, 0.0425516, 0.0425571", \
            "0.0407382, 0.0424018, 0.0424197, 0.0424771, 0.0425282, 0.0425572, 0.0425629", \
            "0.0422404, 0.0425172, 0.0425383, 0.0425955, 0.042644, 0.0426719, 0.0426791", \
            "0.0442352, 0.0436697, 0.0436979, 0.0437496, 0.0437972, 0.0438224, 0.0438305", \
            "0.0466509, 0.046387, 0.0464251, 0.0464733, 0.0465155, 0.0465421, 0.0465468", \
            "0.050562, 0.0506496, 0.0506882, 0.050733, 0.0507796, 0.0507771, 0.0508061" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383865, 0.0449642, 0.0450149, 0.0450749, 0.0451206, 0.0451472, 0.0451553", \
            "0.0402161, 0.0449666, 0.045018, 0.0450778, 0.0451238, 0.0451503, 0.0451585", \
            "0.0416149, 0.0449719, 0.0450242, 0.0450841, 0.04513, 0.0451564, 0.0451648", \
            "0.0435388, 0.0450924, 0.0451456, 0.0452058, 0.0452522, 0.045279, 0.0452876", \
            "0.046062, 0.0462309, 0.0462863, 0.046348, 0.0463968, 0.0464266, 0.0464373", \
            "0.0489125, 0.0489031, 0.0489627, 0.0490274, 0.0490811, 0.0491168, 0.0491324", \
            "0.053037, 0.0531049, 0.0531634, 0.0532277, 0.0532867, 0.05333, 0.0533532" \
          );
        }
      }
    }
  }
  cell (rhbd_fill_x1) {
    area : 2.8224;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (rhbd_fill_x2) {
    area : 5.6448;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (rhbd_fill_x4) {
    area : 11.2896;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (rhbd_inv_x1) {
    area : 11.2896;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 303.456;
    leakage_power () {
      when : "!A";
      value : 131.916;
    }
    leakage_power () {
      when : "A";
      value : 474.996;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00320009;
      rise_capacitance : 0.00320014;
      fall_capacitance : 0.00320004;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273287, 0.125498, 0.192891, 0.304231, 0.490583, 0.80112, 1.31865", \
            "0.0564965, 0.160512, 0.228113, 0.339625, 0.526099, 0.836723, 1.35431", \
            "0.0740785, 0.195676, 0.263302, 0.374878, 0.561403, 0.872086, 1.38971", \
            "0.09729, 0.266504, 0.334362, 0.4459, 0.632479, 0.943192, 1.46083", \
            "0.125798, 0.379373, 0.471948, 0.588854, 0.775293, 1.08597, 1.60361", \
            "0.158456, 0.533133, 0.674516, 0.847571, 1.06141, 1.37194, 1.88931", \
            "0.19169, 0.730914, 0.945152, 1.21027, 1.53722, 1.93657, 2.46206" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019092, 0.157431, 0.253783, 0.413137, 0.679965, 1.12468, 1.86586", \
            "0.034552, 0.157535, 0.253864, 0.413181, 0.679993, 1.1247, 1.86588", \
            "0.0510508, 0.160029, 0.253986, 0.413276, 0.680078, 1.12475, 1.86591", \
            "0.0776593, 0.184201, 0.263754, 0.413853, 0.680375, 1.12492, 1.86601", \
            "0.118917, 0.262233, 0.322705, 0.445071, 0.685709, 1.12516, 1.86638", \
            "0.183626, 0.402697, 0.480822, 0.58148, 0.770166, 1.15082, 1.86671", \
            "0.289161, 0.622506, 0.742788, 0.888667, 1.07274, 1.36162, 1.95777" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253384, 0.10867, 0.165914, 0.260505, 0.418837, 0.682692, 1.12243", \
            "0.0546651, 0.144769, 0.202157, 0.296866, 0.45527, 0.719167, 1.15893", \
            "0.0729732, 0.180955, 0.238344, 0.333066, 0.491513, 0.755426, 1.19519", \
            "0.0984616, 0.252852, 0.311502, 0.40608, 0.564492, 0.828341, 1.26809", \
            "0.132284, 0.365018, 0.449328, 0.553334, 0.711273, 0.974963, 1.41449", \
            "0.175858, 0.52304, 0.65227, 0.810123, 1.00459, 1.26894, 1.70787", \
            "0.23095, 0.737021, 0.934126, 1.17687, 1.47545, 1.83909, 2.29715" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151752, 0.125445, 0.202242, 0.329255, 0.541928, 0.896386, 1.48715", \
            "0.0302127, 0.12555, 0.202361, 0.329329, 0.541973, 0.896411, 1.48716", \
            "0.0458326, 0.129289, 0.202422, 0.329488, 0.542082, 0.896477, 1.48721", \
            "0.0715229, 0.155468, 0.215089, 0.33105, 0.542394, 0.89671, 1.48735", \
            "0.112426, 0.232747, 0.277992, 0.367583, 0.551391, 0.89725, 1.48779", \
            "0.177246, 0.365971, 0.430584, 0.511189, 0.645333, 0.932639, 1.48922", \
            "0.283289, 0.579078, 0.680423, 0.801745, 0.951991, 1.16077, 1.60371" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00334621, 0.0035652, 0.00358099, 0.00359096, 0.00359698, 0.00360021, 0.00360141", \
            "0.00321518, 0.00344384, 0.00349152, 0.00353048, 0.00355753, 0.00357479, 0.00358507", \
            "0.0032488, 0.00338337, 0.00343907, 0.00348511, 0.00352412, 0.00355186, 0.00356959", \
            "0.00339349, 0.00335635, 0.00339126, 0.00343608, 0.0034803, 0.00351409, 0.00354229", \
            "0.00378517, 0.00346722, 0.00343753, 0.00343749, 0.00345487, 0.00348478, 0.00350088", \
            "0.00471907, 0.00391932, 0.00377582, 0.00365365, 0.00357487, 0.0035281, 0.00351861", \
            "0.00680648, 0.00519614, 0.00482778, 0.00448338, 0.00417883, 0.00391628, 0.00374933" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000302314, -0.00010103, -8.80279e-05, -7.96354e-05, -7.4179e-05, -7.05022e-05, -6.77169e-05", \
            "-0.000460969, -0.000204319, -0.000159099, -0.000126377, -0.000103744, -8.88213e-05, -7.89396e-05", \
            "-0.000430368, -0.000260376, -0.000205353, -0.000160236, -0.000126945, -0.000103851, -8.83794e-05", \
            "-0.000278619, -0.000289811, -0.000246147, -0.000198759, -0.000157075, -0.000125112, -0.000102444", \
            "0.000133434, -0.000180939, -0.000197308, -0.000188498, -0.00016419, -0.000136297, -0.000112412", \
            "0.00110114, 0.000303356, 0.000155996, 4.44297e-05, -2.51407e-05, -5.85778e-05, -6.96953e-05", \
            "0.0032307, 0.00167519, 0.00129077, 0.000930004, 0.000618718, 0.000379303, 0.000214172" \
          );
        }
      }
    }
  }
  cell (rhbd_nand2_x1) {
    area : 16.9344;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 311.83;
    leakage_power () {
      when : "!A&!B";
      value : 42.0096;
    }
    leakage_power () {
      when : "!A&B";
      value : 135.925;
    }
    leakage_power () {
      when : "A&!B";
      value : 119.396;
    }
    leakage_power () {
      when : "A&B";
      value : 949.99;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037639;
      rise_capacitance : 0.00376398;
      fall_capacitance : 0.00376382;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00376248;
      rise_capacitance : 0.00379987;
      fall_capacitance : 0.0037251;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037469, 0.135588, 0.202991, 0.314339, 0.500695, 0.811233, 1.32876", \
            "0.0701926, 0.170536, 0.238209, 0.349752, 0.536253, 0.846884, 1.36447", \
            "0.0931277, 0.205522, 0.273293, 0.38496, 0.571541, 0.882233, 1.39987", \
            "0.124387, 0.276356, 0.344123, 0.455835, 0.64254, 0.953296, 1.47098", \
            "0.163786, 0.393174, 0.482849, 0.598487, 0.785162, 1.09599, 1.6137", \
            "0.209679, 0.552655, 0.689762, 0.859527, 1.0709, 1.38168, 1.89921", \
            "0.257305, 0.757574, 0.966162, 1.22665, 1.55001, 1.94666, 2.47156" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300525, 0.168388, 0.264742, 0.424096, 0.690923, 1.13563, 1.87682", \
            "0.0404185, 0.168488, 0.26482, 0.424125, 0.690942, 1.13565, 1.87683", \
            "0.0599056, 0.169917, 0.264908, 0.424254, 0.691006, 1.1357, 1.87685", \
            "0.0916132, 0.19153, 0.272833, 0.424376, 0.691178, 1.13589, 1.87698", \
            "0.141772, 0.268124, 0.329012, 0.453237, 0.69575, 1.13633, 1.87735", \
            "0.219565, 0.412801, 0.488026, 0.587262, 0.777554, 1.15987, 1.87754", \
            "0.34343, 0.640948, 0.755762, 0.897712, 1.07895, 1.36787, 1.96652" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0542419, 0.207422, 0.312843, 0.48701, 0.778514, 1.26427, 2.07382", \
            "0.0838214, 0.237982, 0.343809, 0.518294, 0.810022, 1.29593, 2.10557", \
            "0.109419, 0.269028, 0.374963, 0.54959, 0.841455, 1.32746, 2.13716", \
            "0.145845, 0.332721, 0.438352, 0.612932, 0.904853, 1.39094, 2.20072", \
            "0.195593, 0.456225, 0.567778, 0.741383, 1.03279, 1.5187, 2.32842", \
            "0.262159, 0.636718, 0.795616, 1.00063, 1.29147, 1.77585, 2.5847", \
            "0.351309, 0.882574, 1.11358, 1.41057, 1.79345, 2.29629, 3.10121" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438876, 0.243726, 0.382884, 0.61303, 0.998389, 1.64065, 2.71109", \
            "0.0493593, 0.243815, 0.382954, 0.613076, 0.998417, 1.64067, 2.7111", \
            "0.0674083, 0.243846, 0.383064, 0.613159, 0.998487, 1.64071, 2.71113", \
            "0.0987787, 0.253584, 0.383825, 0.61328, 0.998679, 1.64088, 2.71123", \
            "0.148953, 0.310953, 0.417152, 0.621493, 0.998909, 1.64136, 2.71154", \
            "0.226749, 0.454783, 0.552748, 0.712338, 1.03434, 1.64243, 2.71237", \
            "0.349763, 0.685628, 0.823167, 1.00193, 1.25751, 1.75843, 2.72996" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00510716, 0.00530999, 0.00532601, 0.00533605, 0.00534184, 0.00534422, 0.0053439", \
            "0.004844, 0.00517897, 0.00523533, 0.0052789, 0.00530797, 0.0053259, 0.0053353", \
            "0.00481889, 0.00509236, 0.0051682, 0.00522672, 0.00527161, 0.00530185, 0.00531957", \
            "0.0049011, 0.00501335, 0.00508572, 0.00515836, 0.00521769, 0.00525873, 0.00528973", \
            "0.00521175, 0.0050483, 0.00506527, 0.00511142, 0.00516557, 0.00521785, 0.00524161", \
            "0.00601759, 0.00541593, 0.00531376, 0.00524356, 0.00522063, 0.00522129, 0.00523728", \
            "0.0078947, 0.00657851, 0.00625177, 0.0059514, 0.00570509, 0.00551772, 0.0054039" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000432988, 0.000607369, 0.000622603, 0.000632878, 0.000639881, 0.000644934, 0.0006492", \
            "0.0001792, 0.000477519, 0.000532147, 0.000572993, 0.000601721, 0.00062115, 0.000634547", \
            "0.000158791, 0.000399633, 0.000469009, 0.000526641, 0.000570223, 0.000600654, 0.000621645", \
            "0.000249294, 0.000335837, 0.000399851, 0.000465989, 0.000523962, 0.000568379, 0.000600454", \
            "0.000574518, 0.000396118, 0.000405251, 0.000439389, 0.000487602, 0.00053587, 0.000575644", \
            "0.00140122, 0.000810335, 0.000694706, 0.000614576, 0.000576278, 0.000572769, 0.000588209", \
            "0.00330197, 0.00205644, 0.00172147, 0.00140438, 0.00113389, 0.00093583, 0.000810124" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0419275, 0.140132, 0.20762, 0.319051, 0.505482, 0.816082, 1.33366", \
            "0.0759077, 0.175223, 0.242896, 0.354468, 0.541, 0.851663, 1.36928", \
            "0.101885, 0.210357, 0.2781, 0.389743, 0.576344, 0.887042, 1.40469", \
            "0.138073, 0.281335, 0.349104, 0.460775, 0.647418, 0.958176, 1.47585", \
            "0.184792, 0.401096, 0.488781, 0.603623, 0.790202, 1.10095, 1.61861", \
            "0.240886, 0.565334, 0.699303, 0.866573, 1.07613, 1.38679, 1.90431", \
            "0.302998, 0.777654, 0.981502, 1.23805, 1.55829, 1.95252, 2.47675" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0341737, 0.172851, 0.269313, 0.428789, 0.695748, 1.1406, 1.88193", \
            "0.0419249, 0.172888, 0.269364, 0.428843, 0.695779, 1.14062, 1.88194", \
            "0.0607111, 0.173972, 0.269428, 0.428923, 0.695861, 1.14067, 1.88197", \
            "0.092705, 0.19435, 0.276695, 0.428947, 0.695868, 1.14083, 1.88208", \
            "0.143659, 0.269275, 0.331323, 0.456859, 0.699835, 1.14077, 1.88216", \
            "0.221626, 0.413955, 0.489133, 0.589118, 0.780752, 1.16419, 1.88246", \
            "0.341372, 0.642303, 0.756991, 0.898981, 1.08029, 1.37083, 1.97028" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0607789, 0.213434, 0.318809, 0.492946, 0.784432, 1.27018, 2.07972", \
            "0.0908126, 0.24493, 0.350668, 0.525082, 0.816765, 1.30264, 2.11227", \
            "0.116814, 0.274793, 0.380746, 0.55535, 0.847192, 1.33319, 2.14289", \
            "0.155827, 0.334903, 0.441079, 0.615983, 0.908087, 1.39427, 2.20411", \
            "0.20988, 0.449887, 0.562286, 0.73758, 1.03007, 1.5166, 2.32671", \
            "0.281788, 0.628199, 0.776723, 0.978213, 1.27392, 1.761, 2.57163", \
            "0.382291, 0.884888, 1.0972, 1.37222, 1.73967, 2.24955, 3.06129" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438844, 0.243726, 0.382884, 0.613029, 0.998389, 1.64065, 2.71109", \
            "0.0459275, 0.243836, 0.382939, 0.613076, 0.998416, 1.64067, 2.7111", \
            "0.0572072, 0.243855, 0.383032, 0.613186, 0.99849, 1.64071, 2.71113", \
            "0.080815, 0.250238, 0.383579, 0.613256, 0.998622, 1.64086, 2.71119", \
            "0.125343, 0.290963, 0.407152, 0.61947, 0.998792, 1.64138, 2.71145", \
            "0.200176, 0.400842, 0.507368, 0.685452, 1.02552, 1.64272, 2.71235", \
            "0.314844, 0.595274, 0.721578, 0.904481, 1.19124, 1.72932, 2.72788" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00605078, 0.00619286, 0.00621592, 0.00623707, 0.00625681, 0.00627505, 0.00629153", \
            "0.00581376, 0.00608051, 0.006133, 0.00618, 0.00621685, 0.00624625, 0.00626973", \
            "0.00577937, 0.00601585, 0.00607997, 0.00613491, 0.00618695, 0.0062262, 0.00625592", \
            "0.00584124, 0.00596124, 0.00602305, 0.00608431, 0.00613548, 0.00618848, 0.00623209", \
            "0.00611705, 0.00601431, 0.00602943, 0.00606488, 0.00610731, 0.00614676, 0.00617946", \
            "0.00685754, 0.0063871, 0.00629549, 0.00622515, 0.0061897, 0.0061783, 0.00618255", \
            "0.00858369, 0.00754494, 0.007241, 0.00695509, 0.0067051, 0.0065071, 0.0063759" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000485703, 0.000617733, 0.000629498, 0.000637563, 0.000643169, 0.000647375, 0.000651146", \
            "0.000243238, 0.000509691, 0.000554814, 0.000588346, 0.000611816, 0.000627859, 0.000639128", \
            "0.000178775, 0.000434851, 0.000496417, 0.00054642, 0.00058378, 0.000609747, 0.000627787", \
            "0.000161403, 0.000348606, 0.000417036, 0.00048229, 0.000536983, 0.000577988, 0.000607232", \
            "0.000289, 0.000319697, 0.000363471, 0.000420417, 0.000481011, 0.000534712, 0.000576767", \
            "0.000843232, 0.000525885, 0.000488543, 0.000476542, 0.000490927, 0.000522661, 0.000559564", \
            "0.00241086, 0.00141041, 0.0011826, 0.000984685, 0.000830662, 0.000730298, 0.000677755" \
          );
        }
      }
    }
  }
  cell (rhbd_tap) {
    area : 2.8224;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (rhbd_tiehi) {
    area : 11.2896;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 5.06135;
    leakage_power () {
      value : 5.06135;
    }
    pin (L_HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }
  cell (rhbd_tielo) {
    area : 11.2896;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 3.91331;
    leakage_power () {
      value : 3.91331;
    }
    pin (L_LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
}
