/*
 * device section: mos_tt
 * sg13g2_dfrbp_1 at typ_1p20V_25C as committed at 8dcd38c, cut to the tables that CI's sample reads:
 * the grid of CLK to Q cell_rise (13 x 8), D's setup_rising rise_constraint (8 x 8) and hold_rising
 * fall_constraint (12 x 10) with their values. A test input: lib/ is rewritten by characterisation.
 */
library (sg13g2_dfrbp_1_typ_1p20V_25C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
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
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;
  default_max_transition : 2.5;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.16, 0.3, 0.65, 1, 1.75, 2.125, 2.5");
          index_2 ("0.02, 0.055, 0.09, 0.16, 0.3, 0.65, 1, 2.5");
          values ( \
            "0.164494, 0.177689, 0.191187, 0.218555, 0.269812, 0.370026, 0.444727, 0.656061", \
            "0.115039, 0.128247, 0.141774, 0.169153, 0.220337, 0.319098, 0.392981, 0.600106", \
            "0.0935954, 0.106875, 0.120306, 0.147201, 0.197571, 0.293732, 0.365885, 0.57015", \
            "0.0649272, 0.0779022, 0.0911947, 0.117657, 0.166321, 0.258138, 0.326904, 0.525024", \
            "0.0448486, 0.0578918, 0.0709819, 0.0971313, 0.145182, 0.234863, 0.301819, 0.495951", \
            "0.011792, 0.0248393, 0.0378784, 0.0633972, 0.110921, 0.198853, 0.264033, 0.45313", \
            "-0.00198975, 0.010848, 0.023793, 0.0494364, 0.0967433, 0.184242, 0.248764, 0.436619", \
            "-0.0146301, -0.00174255, 0.0111715, 0.036735, 0.0838826, 0.170914, 0.235026, 0.42188"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.09, 0.16, 0.3, 0.475, 0.65, 0.825, 1, 1.375, 1.75, 2.125, 2.5");
          index_2 ("0.02, 0.055, 0.09, 0.16, 0.3, 0.475, 0.65, 1, 1.75, 2.5");
          values ( \
            "-0.0308512, -0.0456238, -0.0603923, -0.0871094, -0.126896, -0.163037, -0.191427, -0.235254, -0.301117, -0.349689", \
            "-0.00950928, -0.024173, -0.0388672, -0.0671387, -0.112024, -0.152403, -0.18387, -0.233024, -0.307381, -0.361897", \
            "0.00732422, -0.00712484, -0.0218201, -0.0504557, -0.0986491, -0.14267, -0.177277, -0.231095, -0.312939, -0.373674", \
            "0.0331746, 0.0187897, 0.00435181, -0.024585, -0.0750732, -0.122696, -0.160726, -0.220378, -0.312205, -0.380625", \
            "0.0579041, 0.0435669, 0.0290375, 0, -0.0513967, -0.101217, -0.14119, -0.204397, -0.30309, -0.377126", \
            "0.0781494, 0.0637939, 0.0493001, 0.0200989, -0.0317891, -0.0826263, -0.123698, -0.18924, -0.292236, -0.369553", \
            "0.0952769, 0.0809041, 0.0664948, 0.0373851, -0.0147858, -0.0664063, -0.108337, -0.175527, -0.281054, -0.361379", \
            "0.110645, 0.0964864, 0.0817281, 0.0525757, 0.000325521, -0.0516408, -0.0940247, -0.162374, -0.270549, -0.352539", \
            "0.138974, 0.124949, 0.110241, 0.081013, 0.0285288, -0.024058, -0.0671692, -0.137418, -0.249112, -0.334241", \
            "0.163403, 0.149036, 0.134534, 0.105212, 0.052592, -0.000256856, -0.0436707, -0.114797, -0.229228, -0.316589", \
            "0.185046, 0.17054, 0.156062, 0.126747, 0.0740128, 0.0209452, -0.0228348, -0.0944188, -0.210653, -0.300348", \
            "0.204248, 0.190229, 0.17551, 0.146338, 0.0936584, 0.0403112, -0.00350952, -0.075765, -0.193471, -0.284668"\
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.05, 0.08, 0.14, 0.2, 0.325, 0.45, 0.675, 0.9, 1.25, 1.6, 2.05, 2.5");
          index_2 ("0.001, 0.0045, 0.008, 0.025, 0.055, 0.1, 0.18, 0.3");
          values ( \
            "0.159434, 0.16853, 0.177833, 0.224363, 0.306965, 0.43074, 0.650857, 0.981072", \
            "0.172472, 0.181566, 0.19087, 0.2374, 0.319997, 0.44377, 0.663887, 0.994105", \
            "0.185237, 0.19433, 0.203634, 0.25016, 0.332764, 0.456533, 0.676654, 1.00687", \
            "0.207553, 0.216654, 0.225961, 0.27248, 0.355098, 0.478864, 0.698971, 1.02919", \
            "0.226153, 0.23525, 0.244554, 0.291073, 0.373688, 0.497447, 0.717559, 1.04777", \
            "0.25755, 0.266655, 0.275953, 0.322447, 0.405021, 0.528806, 0.748941, 1.07915", \
            "0.283249, 0.292349, 0.301633, 0.348116, 0.430722, 0.554503, 0.774587, 1.10481", \
            "0.321484, 0.330555, 0.339818, 0.386263, 0.468854, 0.592616, 0.812744, 1.14296", \
            "0.353469, 0.362481, 0.371722, 0.418107, 0.500691, 0.62447, 0.844573, 1.1748", \
            "0.395538, 0.404442, 0.413617, 0.459928, 0.542476, 0.666259, 0.886356, 1.21656", \
            "0.4314, 0.440174, 0.44928, 0.49549, 0.578005, 0.70175, 0.921865, 1.25208", \
            "0.471364, 0.479991, 0.489008, 0.535041, 0.617504, 0.741251, 0.961349, 1.29156", \
            "0.506429, 0.514902, 0.523827, 0.569705, 0.65214, 0.775841, 0.995934, 1.32615"\
          );
        }
      }
    }
  }
}
