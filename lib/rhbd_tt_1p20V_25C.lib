/* rhbd_tt_1p20V_25C: written by rhbd.liberty from the rhbd.characterise records. Do not edit. */
library (rhbd_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (rhbd_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : rhbd_tt_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 166.849;
    leakage_power () {
      when : "!A";
      value : 189.079;
    }
    leakage_power () {
      when : "A";
      value : 144.619;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00306765;
      rise_capacitance : 0.00306764;
      fall_capacitance : 0.00306767;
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
            "0.0552985, 0.090564, 0.112583, 0.148467, 0.20816, 0.307388, 0.472604", \
            "0.0896112, 0.124425, 0.146474, 0.182461, 0.242285, 0.341609, 0.506887", \
            "0.11706, 0.152789, 0.174644, 0.210502, 0.270265, 0.36962, 0.534927", \
            "0.1565, 0.195309, 0.21711, 0.252768, 0.312256, 0.411344, 0.576509", \
            "0.210557, 0.255972, 0.27809, 0.313315, 0.372382, 0.471163, 0.635952", \
            "0.283493, 0.339468, 0.363953, 0.399583, 0.457828, 0.555797, 0.720018", \
            "0.382415, 0.451881, 0.48239, 0.522519, 0.581617, 0.678886, 0.842491" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180197, 0.0602458, 0.0910259, 0.142371, 0.228592, 0.372406, 0.61215", \
            "0.0188867, 0.060367, 0.0911081, 0.142461, 0.228659, 0.372463, 0.612187", \
            "0.0236162, 0.0615037, 0.0915728, 0.142604, 0.228766, 0.372581, 0.612247", \
            "0.0321948, 0.0657785, 0.0942123, 0.143986, 0.229365, 0.373009, 0.61253", \
            "0.0457734, 0.0756034, 0.100759, 0.147762, 0.231573, 0.374253, 0.61342", \
            "0.066247, 0.095798, 0.11643, 0.157661, 0.236937, 0.377211, 0.615333", \
            "0.097706, 0.130985, 0.149535, 0.183401, 0.253111, 0.386349, 0.62117" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0609927, 0.0931326, 0.111321, 0.140297, 0.18806, 0.267198, 0.398804", \
            "0.093709, 0.125687, 0.143952, 0.173019, 0.220869, 0.300077, 0.431723", \
            "0.120178, 0.153444, 0.171709, 0.200719, 0.248539, 0.327733, 0.45939", \
            "0.156932, 0.193493, 0.212248, 0.241471, 0.289288, 0.368139, 0.499597", \
            "0.204729, 0.247278, 0.267052, 0.296604, 0.344212, 0.423032, 0.554322", \
            "0.264224, 0.315908, 0.338356, 0.369559, 0.417381, 0.495592, 0.626248", \
            "0.335332, 0.398964, 0.426794, 0.463055, 0.513917, 0.592778, 0.723202" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019178, 0.0508514, 0.0731878, 0.110755, 0.174407, 0.281054, 0.459053", \
            "0.0197505, 0.0510452, 0.0733037, 0.110865, 0.174535, 0.281145, 0.459106", \
            "0.0243962, 0.0528364, 0.0743094, 0.11124, 0.174662, 0.281276, 0.459234", \
            "0.0330163, 0.0587496, 0.078812, 0.1142, 0.176138, 0.281883, 0.459476", \
            "0.0468125, 0.0701002, 0.0877604, 0.120529, 0.180351, 0.284527, 0.460956", \
            "0.067693, 0.090752, 0.105753, 0.134041, 0.189026, 0.2897, 0.4646", \
            "0.099561, 0.125196, 0.139383, 0.16346, 0.210948, 0.304035, 0.473525" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00880261, 0.0096939, 0.0098577, 0.00997088, 0.0100421, 0.0100839, 0.0101078", \
            "0.00848963, 0.00914244, 0.00933993, 0.00951991, 0.00965917, 0.00976481, 0.00983395", \
            "0.00853492, 0.0090343, 0.00922489, 0.00941794, 0.00958907, 0.00972063, 0.00981641", \
            "0.00890631, 0.00918462, 0.00934511, 0.00951578, 0.00970567, 0.00986987, 0.00999541", \
            "0.00999738, 0.00990795, 0.0100121, 0.0101561, 0.0103362, 0.0104783, 0.0106451", \
            "0.0126297, 0.0118733, 0.0118844, 0.0119554, 0.0120769, 0.0122349, 0.0123887", \
            "0.0183919, 0.0164585, 0.0163202, 0.0162617, 0.0162794, 0.0163695, 0.0164958" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131511, 0.0140619, 0.0142071, 0.0143073, 0.0143723, 0.0144124, 0.0144369", \
            "0.0128651, 0.0135929, 0.0137899, 0.0139556, 0.0140802, 0.014164, 0.0142183", \
            "0.0129354, 0.013506, 0.0137095, 0.0139004, 0.0140579, 0.0141732, 0.01425", \
            "0.0133567, 0.0136651, 0.0138493, 0.0140455, 0.0142283, 0.0143757, 0.0144828", \
            "0.0145435, 0.0144003, 0.0145323, 0.0147032, 0.014888, 0.0150565, 0.0151919", \
            "0.0173004, 0.0163788, 0.016414, 0.0165175, 0.0166677, 0.0168335, 0.0169863", \
            "0.0231645, 0.0209938, 0.0208465, 0.0208158, 0.020875, 0.0209927, 0.0211336" \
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
    cell_leakage_power : 1891.97;
    leakage_power () {
      when : "!Q";
      value : 1912.52;
    }
    leakage_power () {
      when : "Q";
      value : 1871.43;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00332126;
      rise_capacitance : 0.0033213;
      fall_capacitance : 0.00332122;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0316178, 0.0313869, 0.0312756, 0.0313279, 0.0318668, 0.0335491, 0.037804");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0385351, 0.0383017, 0.0382114, 0.0382838, 0.038859, 0.0405901, 0.0449014");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00351963;
      rise_capacitance : 0.00366202;
      fall_capacitance : 0.00337724;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.271033, 0.419687, 0.841336", \
            "0.11875, 0.267404, 0.679377", \
            "-0.0423984, 0.106256, 0.492799" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.591656, 0.754375, 1.36984", \
            "0.45625, 0.618969, 1.23444", \
            "0.178535, 0.341254, 0.944008" \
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
            "-0.155701, -0.304375, -0.711375", \
            "-0.079375, -0.228049, -0.625373", \
            "0.0857188, -0.0629551, -0.441207" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.453258, -0.616563, -1.23122", \
            "-0.329688, -0.492992, -1.10281", \
            "-0.0745664, -0.237871, -0.841332" \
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
            "0.270303, 0.345964, 0.390223, 0.461948, 0.581305, 0.77983, 1.1104", \
            "0.30544, 0.381106, 0.425367, 0.497085, 0.616449, 0.814895, 1.14555", \
            "0.340572, 0.416247, 0.460509, 0.53223, 0.651582, 0.850103, 1.18068", \
            "0.406537, 0.482251, 0.526513, 0.598225, 0.717577, 0.916036, 1.24668", \
            "0.509916, 0.585786, 0.630049, 0.701761, 0.821094, 1.01963, 1.35021", \
            "0.655762, 0.732014, 0.776301, 0.848, 0.967302, 1.16576, 1.49642", \
            "0.853591, 0.930728, 0.975081, 1.04676, 1.16605, 1.36453, 1.69514" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0306101, 0.112105, 0.171908, 0.273235, 0.44493, 0.732847, 1.21284", \
            "0.0306161, 0.112113, 0.171919, 0.273156, 0.444859, 0.732695, 1.21294", \
            "0.0306187, 0.112109, 0.171906, 0.273184, 0.444846, 0.732933, 1.21302", \
            "0.0306399, 0.112134, 0.171934, 0.273269, 0.444988, 0.732869, 1.21304", \
            "0.030787, 0.112209, 0.171953, 0.273402, 0.445181, 0.732591, 1.21316", \
            "0.031199, 0.112442, 0.172064, 0.2734, 0.445049, 0.732783, 1.2134", \
            "0.032278, 0.112977, 0.172409, 0.273437, 0.445082, 0.73309, 1.21268" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.275932, 0.355602, 0.394293, 0.453523, 0.549324, 0.707495, 0.970587", \
            "0.311116, 0.390774, 0.429465, 0.488695, 0.584497, 0.742667, 1.00576", \
            "0.346306, 0.425934, 0.464621, 0.523849, 0.619656, 0.777816, 1.04092", \
            "0.412699, 0.49214, 0.530812, 0.590038, 0.685854, 0.844026, 1.10713", \
            "0.518111, 0.59693, 0.635563, 0.694782, 0.790607, 0.948789, 1.21192", \
            "0.668323, 0.746116, 0.784684, 0.843896, 0.93974, 1.09793, 1.36111", \
            "0.874067, 0.950795, 0.989308, 1.04851, 1.14439, 1.30263, 1.56579" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0400345, 0.0989418, 0.140583, 0.212215, 0.33669, 0.548392, 0.904599", \
            "0.0400187, 0.0989372, 0.140567, 0.212214, 0.336698, 0.548397, 0.9046", \
            "0.0399956, 0.0989394, 0.140558, 0.212224, 0.33672, 0.548424, 0.904599", \
            "0.0398237, 0.0988975, 0.140534, 0.212213, 0.33673, 0.548266, 0.904507", \
            "0.03925, 0.098709, 0.140435, 0.212153, 0.336707, 0.548368, 0.904009", \
            "0.038157, 0.098349, 0.14025, 0.212091, 0.336386, 0.548349, 0.904717", \
            "0.036643, 0.098035, 0.140138, 0.212116, 0.336812, 0.548529, 0.904452" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0587478, 0.0586366, 0.0587039, 0.0587852, 0.058865, 0.0589239, 0.0589621", \
            "0.0587631, 0.0586432, 0.0587106, 0.0587907, 0.0588756, 0.0589267, 0.0589566", \
            "0.0588721, 0.0587536, 0.0588215, 0.0589001, 0.058982, 0.0590315, 0.0590647", \
            "0.0599212, 0.0598353, 0.0599021, 0.0599804, 0.0600609, 0.0601054, 0.0601417", \
            "0.0626319, 0.0626474, 0.0627103, 0.0627796, 0.0628655, 0.0629225, 0.0629482", \
            "0.0670879, 0.0671894, 0.067247, 0.067327, 0.0673621, 0.0674363, 0.0674711", \
            "0.0735462, 0.0736453, 0.0736978, 0.0737555, 0.0738301, 0.0739036, 0.0738566" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0538359, 0.053441, 0.0535387, 0.0536305, 0.0537028, 0.0537522, 0.0537841", \
            "0.0538615, 0.0534464, 0.0535443, 0.0536368, 0.0537088, 0.0537581, 0.0537901", \
            "0.0539649, 0.0535531, 0.0536508, 0.0537432, 0.053816, 0.0538656, 0.0538979", \
            "0.0549441, 0.0545935, 0.0546903, 0.054783, 0.0548584, 0.0549105, 0.0549449", \
            "0.0574478, 0.057304, 0.0573976, 0.0574918, 0.0575728, 0.057631, 0.0576709", \
            "0.0616556, 0.0617154, 0.0618021, 0.0618963, 0.0619823, 0.0620501, 0.062098", \
            "0.0679676, 0.0680518, 0.0681268, 0.0682162, 0.0683062, 0.0683817, 0.0684383" \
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
    cell_leakage_power : 1892.04;
    leakage_power () {
      when : "!Q";
      value : 1912.6;
    }
    leakage_power () {
      when : "Q";
      value : 1871.48;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00370765;
      rise_capacitance : 0.00370766;
      fall_capacitance : 0.00370765;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0325688, 0.0322814, 0.0321242, 0.0321215, 0.0326114, 0.0342571, 0.0384896");
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0375873, 0.0372878, 0.0371503, 0.0371636, 0.0376919, 0.0393949, 0.0436962");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00371334;
      rise_capacitance : 0.0038098;
      fall_capacitance : 0.00361689;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.169541, 0.318438, 0.724371", \
            "0.0878125, 0.233391, 0.624811", \
            "-0.0640586, 0.0815195, 0.453867" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.524764, 0.6925, 1.3092", \
            "0.391563, 0.55598, 1.17268", \
            "0.104891, 0.269309, 0.873289" \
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
            "-0.128021, -0.27625, -0.659391", \
            "-0.0596875, -0.201279, -0.579582", \
            "0.0987148, -0.0477148, -0.406945" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.416352, -0.582813, -1.19656", \
            "-0.293125, -0.459586, -1.07334", \
            "-0.022582, -0.189043, -0.796436" \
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
            "0.26558, 0.34209, 0.386387, 0.458097, 0.577393, 0.77585, 1.1063", \
            "0.300577, 0.377093, 0.421393, 0.493103, 0.612406, 0.810851, 1.1413", \
            "0.335641, 0.41217, 0.45647, 0.528183, 0.647476, 0.845928, 1.17643", \
            "0.401867, 0.47846, 0.522763, 0.594467, 0.713752, 0.91222, 1.24269", \
            "0.506476, 0.583327, 0.62764, 0.699339, 0.818636, 1.01709, 1.34758", \
            "0.654226, 0.731712, 0.776061, 0.847759, 0.96704, 1.16548, 1.49603", \
            "0.854048, 0.932938, 0.977413, 1.04912, 1.16839, 1.36686, 1.69735" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285026, 0.110462, 0.170201, 0.271488, 0.443208, 0.730705, 1.21064", \
            "0.0284913, 0.11044, 0.170216, 0.271504, 0.443189, 0.730734, 1.2106", \
            "0.0285168, 0.110448, 0.170217, 0.271486, 0.443209, 0.730745, 1.21092", \
            "0.0285613, 0.110495, 0.170242, 0.271496, 0.443213, 0.730724, 1.21077", \
            "0.028798, 0.110642, 0.170337, 0.271462, 0.443143, 0.730552, 1.21063", \
            "0.029398, 0.111036, 0.170544, 0.271501, 0.443156, 0.730782, 1.2114", \
            "0.03079, 0.111854, 0.17103, 0.271746, 0.44314, 0.731061, 1.21013" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.273604, 0.354616, 0.393265, 0.452461, 0.548254, 0.706395, 0.969507", \
            "0.308704, 0.389687, 0.428334, 0.487526, 0.583314, 0.741479, 1.00457", \
            "0.343948, 0.424874, 0.463517, 0.522711, 0.618506, 0.776665, 1.03975", \
            "0.410897, 0.491562, 0.530183, 0.589372, 0.685168, 0.843333, 1.10642", \
            "0.51815, 0.598033, 0.636599, 0.69577, 0.791573, 0.949736, 1.21288", \
            "0.671352, 0.749996, 0.788477, 0.847621, 0.943444, 1.10162, 1.36476", \
            "0.88114, 0.958514, 0.996914, 1.05604, 1.15187, 1.31008, 1.57327" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038131, 0.0973766, 0.138959, 0.210631, 0.335201, 0.547035, 0.902843", \
            "0.03811, 0.097354, 0.138925, 0.210652, 0.335137, 0.546881, 0.902694", \
            "0.0380557, 0.0973238, 0.138919, 0.210612, 0.335014, 0.546894, 0.902487", \
            "0.0378016, 0.0972327, 0.138859, 0.210577, 0.335071, 0.547006, 0.902761", \
            "0.037108, 0.096971, 0.138684, 0.210542, 0.335112, 0.546964, 0.902735", \
            "0.035857, 0.096498, 0.138481, 0.210441, 0.334878, 0.547034, 0.902838", \
            "0.034279, 0.096065, 0.138272, 0.210311, 0.334942, 0.547134, 0.902798" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0551538, 0.0546438, 0.0547063, 0.0547734, 0.0548498, 0.0548703, 0.0548624", \
            "0.0551522, 0.0546432, 0.0547063, 0.0547789, 0.0548496, 0.0548685, 0.054866", \
            "0.0552156, 0.0547259, 0.0547893, 0.0548593, 0.0549318, 0.0549492, 0.0549465", \
            "0.0561454, 0.0557428, 0.0558048, 0.0558727, 0.0559442, 0.0559652, 0.0559555", \
            "0.0586863, 0.0585219, 0.0585796, 0.0586454, 0.0587144, 0.0587295, 0.0587362", \
            "0.0629539, 0.0630156, 0.0630678, 0.0631382, 0.0631797, 0.0632191, 0.0632187", \
            "0.0692442, 0.0693326, 0.0693786, 0.069428, 0.0694839, 0.0695445, 0.0694928" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057859, 0.0578205, 0.0579077, 0.0579914, 0.0580588, 0.0581062, 0.0581371", \
            "0.0578872, 0.0578161, 0.0579033, 0.0579872, 0.0580547, 0.058102, 0.0581332", \
            "0.057989, 0.0578988, 0.057986, 0.05807, 0.0581377, 0.0581854, 0.0582165", \
            "0.0589895, 0.0588978, 0.058984, 0.0590685, 0.0591382, 0.059188, 0.059221", \
            "0.0616389, 0.0616184, 0.0617019, 0.0617877, 0.0618623, 0.0619181, 0.061956", \
            "0.0659784, 0.0660355, 0.0661133, 0.066199, 0.0662787, 0.0663425, 0.0663878", \
            "0.0722203, 0.072286, 0.0723549, 0.0724359, 0.0725193, 0.0725901, 0.0726432" \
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
    cell_leakage_power : 57.9978;
    leakage_power () {
      when : "!A";
      value : 37.4812;
    }
    leakage_power () {
      when : "A";
      value : 78.5144;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331844;
      rise_capacitance : 0.00331846;
      fall_capacitance : 0.00331842;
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
            "0.0197982, 0.0826445, 0.125696, 0.196778, 0.315718, 0.513899, 0.844166", \
            "0.0410723, 0.116079, 0.15926, 0.230474, 0.349513, 0.54777, 0.878091", \
            "0.0520615, 0.149731, 0.19288, 0.26409, 0.383173, 0.581445, 0.911797", \
            "0.0660615, 0.206861, 0.260041, 0.331927, 0.450972, 0.649263, 0.979578", \
            "0.0826752, 0.2849, 0.363697, 0.461644, 0.587231, 0.785435, 1.11569", \
            "0.100351, 0.385226, 0.501482, 0.64765, 0.830627, 1.05782, 1.38813", \
            "0.115127, 0.508599, 0.67561, 0.890272, 1.16367, 1.50388, 1.92475" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123476, 0.101619, 0.163957, 0.267059, 0.439698, 0.727428, 1.20698", \
            "0.0296967, 0.102589, 0.164084, 0.267148, 0.43975, 0.72746, 1.207", \
            "0.0426266, 0.113201, 0.16738, 0.267276, 0.439821, 0.727528, 1.20702", \
            "0.0628498, 0.150193, 0.193115, 0.278446, 0.440719, 0.727706, 1.20719", \
            "0.0946528, 0.222805, 0.271126, 0.339187, 0.473697, 0.733794, 1.20765", \
            "0.14637, 0.334154, 0.405834, 0.494767, 0.6113, 0.820187, 1.23423", \
            "0.23436, 0.502762, 0.610534, 0.744495, 0.911257, 1.12148, 1.44694" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182751, 0.0682727, 0.10252, 0.159084, 0.253748, 0.411492, 0.674379", \
            "0.0401581, 0.103538, 0.137879, 0.194511, 0.289228, 0.447006, 0.70991", \
            "0.0524033, 0.138659, 0.173221, 0.229833, 0.324554, 0.482318, 0.745224", \
            "0.0691288, 0.195212, 0.241817, 0.301107, 0.395714, 0.553428, 0.81624", \
            "0.0912275, 0.275449, 0.345339, 0.431463, 0.538906, 0.69627, 0.958899", \
            "0.119687, 0.384271, 0.48895, 0.619126, 0.78057, 0.979495, 1.24495", \
            "0.15577, 0.528157, 0.681528, 0.875946, 1.12032, 1.42162, 1.79119" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00937071, 0.0754783, 0.121775, 0.198348, 0.326565, 0.540264, 0.896429", \
            "0.0255282, 0.0773083, 0.121891, 0.198442, 0.326642, 0.540304, 0.896452", \
            "0.0378721, 0.0893188, 0.12712, 0.198819, 0.326824, 0.540396, 0.89652", \
            "0.0576661, 0.126851, 0.155488, 0.213812, 0.329259, 0.540761, 0.896694", \
            "0.0893843, 0.193829, 0.231361, 0.279441, 0.369141, 0.552373, 0.897232", \
            "0.14129, 0.299659, 0.35664, 0.426302, 0.514314, 0.651081, 0.938185", \
            "0.229886, 0.464741, 0.553171, 0.660448, 0.79169, 0.95396, 1.17336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0040996, 0.00444119, 0.00447439, 0.00449637, 0.00451041, 0.00451924, 0.00452461", \
            "0.00408549, 0.00425029, 0.00432196, 0.00438012, 0.0044312, 0.00446668, 0.00448992", \
            "0.00427444, 0.00422174, 0.00426973, 0.00432848, 0.00437636, 0.00442659, 0.00446148", \
            "0.00476747, 0.00435824, 0.0043255, 0.0043309, 0.00435546, 0.00438542, 0.00442199", \
            "0.0059244, 0.00492866, 0.00474801, 0.00459436, 0.004504, 0.00445476, 0.00444008", \
            "0.00847019, 0.00652401, 0.00606194, 0.0056325, 0.00523739, 0.00493351, 0.00472419", \
            "0.0138506, 0.0104861, 0.00952186, 0.00854285, 0.00759782, 0.00673089, 0.00595902" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000590662, -0.000266663, -0.000241134, -0.000224564, -0.000214039, -0.000207516, -0.00020351", \
            "-0.000663447, -0.000431127, -0.000362556, -0.000308104, -0.000268563, -0.000241919, -0.000224789", \
            "-0.000491301, -0.000471729, -0.000411314, -0.00035135, -0.000301422, -0.000264635, -0.000239598", \
            "-1.50674e-05, -0.000372684, -0.000375739, -0.000351323, -0.00031473, -0.000279526, -0.000251578", \
            "0.00112631, 0.000143532, -1.47209e-05, -0.000124221, -0.000184263, -0.000207649, -0.000212336", \
            "0.00365851, 0.00167476, 0.00122275, 0.000815457, 0.000479958, 0.000234212, 7.03434e-05", \
            "0.00902879, 0.00555976, 0.00457743, 0.00360073, 0.0026768, 0.00187174, 0.00122622" \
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
    cell_leakage_power : 73.6585;
    leakage_power () {
      when : "!A&!B";
      value : 41.1213;
    }
    leakage_power () {
      when : "!A&B";
      value : 61.2114;
    }
    leakage_power () {
      when : "A&!B";
      value : 35.2724;
    }
    leakage_power () {
      when : "A&B";
      value : 157.029;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038823;
      rise_capacitance : 0.00388223;
      fall_capacitance : 0.00388237;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00388643;
      rise_capacitance : 0.00392236;
      fall_capacitance : 0.00385051;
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
            "0.0260634, 0.0890198, 0.13208, 0.20317, 0.322114, 0.520298, 0.850566", \
            "0.0521952, 0.122306, 0.165568, 0.236842, 0.355912, 0.554185, 0.884511", \
            "0.0670037, 0.155779, 0.199069, 0.270388, 0.389535, 0.58785, 0.918209", \
            "0.0860374, 0.214689, 0.266358, 0.338039, 0.457213, 0.655606, 0.985942", \
            "0.108655, 0.295449, 0.372151, 0.46844, 0.593194, 0.791541, 1.12198", \
            "0.132383, 0.398801, 0.512477, 0.656482, 0.837742, 1.06361, 1.39416", \
            "0.150797, 0.523839, 0.688176, 0.900685, 1.17225, 1.51095, 1.93062" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190192, 0.108524, 0.170863, 0.273966, 0.446603, 0.734334, 1.21388", \
            "0.0354102, 0.109014, 0.170977, 0.27403, 0.446631, 0.734351, 1.2139", \
            "0.0511789, 0.118323, 0.173434, 0.274169, 0.446768, 0.734438, 1.21393", \
            "0.0759715, 0.153992, 0.197751, 0.284126, 0.447281, 0.734599, 1.21407", \
            "0.114697, 0.228905, 0.27555, 0.343219, 0.478701, 0.739905, 1.21463", \
            "0.176126, 0.345121, 0.413753, 0.500354, 0.615152, 0.825115, 1.24", \
            "0.277112, 0.52281, 0.625755, 0.755578, 0.918705, 1.12627, 1.45188" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347855, 0.127432, 0.190935, 0.295792, 0.471248, 0.763598, 1.2508", \
            "0.0617592, 0.157537, 0.221294, 0.326388, 0.502028, 0.794508, 1.28179", \
            "0.0795685, 0.188273, 0.251956, 0.357063, 0.532763, 0.825297, 1.31262", \
            "0.104485, 0.249791, 0.314534, 0.419329, 0.594896, 0.887361, 1.37467", \
            "0.138722, 0.343043, 0.431126, 0.545898, 0.720591, 1.01257, 1.49954", \
            "0.185791, 0.470219, 0.596094, 0.759298, 0.971557, 1.26511, 1.75077", \
            "0.250951, 0.641401, 0.818817, 1.05214, 1.35643, 1.74741, 2.25807" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261183, 0.147319, 0.231714, 0.371289, 0.604999, 0.994516, 1.64371", \
            "0.0388454, 0.147426, 0.231831, 0.371359, 0.605041, 0.994544, 1.64373", \
            "0.0541176, 0.15101, 0.231855, 0.371509, 0.605124, 0.994616, 1.64377", \
            "0.0786327, 0.176569, 0.244902, 0.373351, 0.605367, 0.994799, 1.64393", \
            "0.116772, 0.24766, 0.306188, 0.411044, 0.616023, 0.99521, 1.6444", \
            "0.177484, 0.363595, 0.44311, 0.548407, 0.71194, 1.03547, 1.64687", \
            "0.277708, 0.540893, 0.655261, 0.802906, 0.995961, 1.26458, 1.77041" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00626353, 0.00662276, 0.0066572, 0.00668002, 0.00669461, 0.00670371, 0.00670903", \
            "0.00603239, 0.00638759, 0.00648471, 0.00655695, 0.00661564, 0.00665498, 0.00667998", \
            "0.00614071, 0.00629791, 0.00639219, 0.00648494, 0.00654975, 0.00660949, 0.00664925", \
            "0.00652736, 0.00633562, 0.0063668, 0.00643054, 0.00650113, 0.00655511, 0.00660111", \
            "0.00751986, 0.00678051, 0.00665947, 0.00658494, 0.00656697, 0.00657739, 0.00660923", \
            "0.00980131, 0.00820069, 0.00779922, 0.00743981, 0.00714494, 0.00693324, 0.00680548", \
            "0.0147431, 0.0118632, 0.0109749, 0.0100736, 0.00921239, 0.0084632, 0.00783985" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000221285, 0.000525035, 0.000554919, 0.00057494, 0.000587943, 0.000596166, 0.000601353", \
            "-1.4685e-05, 0.000309017, 0.000395045, 0.000464554, 0.000515614, 0.000550358, 0.000572912", \
            "8.13955e-05, 0.000228748, 0.000314213, 0.000396831, 0.000465516, 0.000516036, 0.000550649", \
            "0.000442556, 0.000267863, 0.00029768, 0.000353591, 0.000418989, 0.000477676, 0.000522789", \
            "0.00138743, 0.000693026, 0.000576854, 0.000508591, 0.00048897, 0.00050218, 0.000527607", \
            "0.00359965, 0.00205563, 0.00167196, 0.00132388, 0.00104349, 0.000851298, 0.000737432", \
            "0.00846312, 0.00557367, 0.00472211, 0.00385584, 0.00302561, 0.00230283, 0.00173497" \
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
            "0.0290566, 0.0919545, 0.135047, 0.206171, 0.325147, 0.523357, 0.853645", \
            "0.0575781, 0.125435, 0.168671, 0.239918, 0.358973, 0.557247, 0.887574", \
            "0.0749753, 0.159027, 0.202272, 0.273543, 0.392653, 0.590954, 0.921292", \
            "0.0978731, 0.219275, 0.269842, 0.341318, 0.460421, 0.65873, 0.989095", \
            "0.126019, 0.302633, 0.377592, 0.472492, 0.596569, 0.794851, 1.12514", \
            "0.15813, 0.410112, 0.521167, 0.66292, 0.842449, 1.06708, 1.39751", \
            "0.190299, 0.542096, 0.702423, 0.911386, 1.17995, 1.51644, 1.93454" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219032, 0.111609, 0.174008, 0.277175, 0.44988, 0.737682, 1.21731", \
            "0.036442, 0.111954, 0.174057, 0.277233, 0.449924, 0.737711, 1.21732", \
            "0.0525273, 0.120624, 0.176323, 0.277265, 0.450002, 0.737732, 1.21736", \
            "0.0779656, 0.155221, 0.199866, 0.286806, 0.45033, 0.737879, 1.2175", \
            "0.11686, 0.230125, 0.27673, 0.345091, 0.481175, 0.742669, 1.21764", \
            "0.176582, 0.346543, 0.415038, 0.501626, 0.616452, 0.827105, 1.24274", \
            "0.271409, 0.522657, 0.626508, 0.756525, 0.919657, 1.12743, 1.45354" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391304, 0.131407, 0.194871, 0.299701, 0.475141, 0.76748, 1.25467", \
            "0.0650278, 0.160007, 0.223768, 0.328843, 0.504466, 0.796933, 1.28421", \
            "0.0830883, 0.187964, 0.251884, 0.357108, 0.532867, 0.82544, 1.31279", \
            "0.108538, 0.242638, 0.308443, 0.41393, 0.589913, 0.882631, 1.37011", \
            "0.142777, 0.329313, 0.412388, 0.527751, 0.704256, 0.997389, 1.48502", \
            "0.190963, 0.454565, 0.569087, 0.720439, 0.927689, 1.22642, 1.71467", \
            "0.259083, 0.628886, 0.791687, 1.00382, 1.28308, 1.65567, 2.17336" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261191, 0.147318, 0.231713, 0.371289, 0.605, 0.994516, 1.64371", \
            "0.0333164, 0.147406, 0.231821, 0.371372, 0.605043, 0.994539, 1.64372", \
            "0.0447179, 0.149987, 0.231895, 0.371496, 0.605153, 0.994621, 1.64377", \
            "0.0663575, 0.168048, 0.241521, 0.373298, 0.605364, 0.994864, 1.64387", \
            "0.103401, 0.221201, 0.286666, 0.400988, 0.614413, 0.995169, 1.64442", \
            "0.16128, 0.316726, 0.391859, 0.503339, 0.685527, 1.02735, 1.64778", \
            "0.251596, 0.472424, 0.57089, 0.705351, 0.899987, 1.19847, 1.74248" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00750271, 0.0077407, 0.00777481, 0.00780352, 0.00782842, 0.00785036, 0.00787044", \
            "0.00727512, 0.00755839, 0.0076342, 0.00769888, 0.00775802, 0.00780192, 0.007836", \
            "0.00736395, 0.00750104, 0.00757357, 0.00764452, 0.00770094, 0.00776644, 0.00781223", \
            "0.00771974, 0.00756826, 0.00758677, 0.00762692, 0.00767416, 0.00771144, 0.00777082", \
            "0.00865848, 0.0080297, 0.00791007, 0.00782263, 0.00777987, 0.0077619, 0.00775844", \
            "0.010815, 0.00947375, 0.00907971, 0.00871866, 0.00840095, 0.00816588, 0.00799603", \
            "0.0154461, 0.0131732, 0.012324, 0.0114194, 0.0105361, 0.0097526, 0.00909085" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000304604, 0.0005442, 0.000567585, 0.000583344, 0.000593626, 0.000600139, 0.000604285", \
            "6.70369e-06, 0.000349353, 0.000426137, 0.000486847, 0.00053086, 0.000560588, 0.00057982", \
            "-1.90444e-05, 0.000245689, 0.000334672, 0.000415332, 0.000479953, 0.000526532, 0.000558016", \
            "0.00012052, 0.000194004, 0.000259975, 0.0003381, 0.000414721, 0.000477983, 0.000524689", \
            "0.000770441, 0.000405953, 0.000376467, 0.000379911, 0.000412129, 0.000458332, 0.000503379", \
            "0.00266544, 0.00140192, 0.0011416, 0.000924807, 0.00076538, 0.000669292, 0.000623359", \
            "0.00704004, 0.00438088, 0.00364494, 0.00293736, 0.00229601, 0.00176386, 0.0013621" \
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
    cell_leakage_power : 14.3339;
    leakage_power () {
      value : 14.3339;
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
    cell_leakage_power : 17.5479;
    leakage_power () {
      value : 17.5479;
    }
    pin (L_LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
}
