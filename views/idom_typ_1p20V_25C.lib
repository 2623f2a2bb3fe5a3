/*
 Library idom_typ_1p20V_25C: the Inlet-Domino cell idom_ao32_1 at typ_1p20V_25C
 (mos_tt of cornerMOSlv.lib, 1.2 V, 25 C), ngspice 45.
 Written by char/liberty.py from build/char/typ_1p20V_25C/results.json (char/characterize.py);
 netlist under test: extracted build/extract/idom_ao32_1.spice (sha256 aeef7d40dcf34034...).
 Delays 50-50 %, transitions 20-80 % of VDD; input ramps are linear over slew/0.6.
 CLK -> Y: inputs static; entry-wise the slower of A1=A2=A3=1,B1=B2=0 and
   A1=A2=A3=0,B1=B2=1 (cell_rise, transitions and cell_fall each the larger value).
 A* / B* -> Y (rise only): CLK high, the other inputs of the pin's stack high, the
   other stack low.
 setup_falling: least (CLK 50 % fall) - (data 50 % rise) with which Y still reaches
   0.9 VDD; hold_falling: least (data 50 % rise) - (CLK 50 % fall) with which Y stays
   below 0.1 VDD (1 fF on Y, search to 1 ps).
 Pin capacitance: charge from the pin's source over a 0.0966 ns ramp / VDD;
   data pins rise during evaluation (Y switching), fall during precharge.
 Leakage: VDD x current from VDD and from the high inputs, DC, per state.
*/
library (idom_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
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
  operating_conditions (idom_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : idom_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (idom_ao32_1) {
    area : 19.9584;
    cell_footprint : "idom_ao32";
    cell_leakage_power : 128.89;
    leakage_power () {
      value : 101.789;
      when : "!A1&!A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 104.941;
      when : "!A1&!A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 102.573;
      when : "!A1&!A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 113.022;
      when : "!A1&!A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 104.941;
      when : "!A1&!A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 105.795;
      when : "!A1&!A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 104.804;
      when : "!A1&!A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 113.016;
      when : "!A1&!A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 102.441;
      when : "!A1&A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 105.042;
      when : "!A1&A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 102.806;
      when : "!A1&A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 113.12;
      when : "!A1&A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 105.795;
      when : "!A1&A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 106.283;
      when : "!A1&A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 105.656;
      when : "!A1&A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 113.006;
      when : "!A1&A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 101.842;
      when : "A1&!A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 104.804;
      when : "A1&!A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 102.465;
      when : "A1&!A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 112.884;
      when : "A1&!A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 104.804;
      when : "A1&!A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 105.656;
      when : "A1&!A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 104.666;
      when : "A1&!A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 112.874;
      when : "A1&!A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 102.594;
      when : "A1&A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 104.77;
      when : "A1&A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 102.708;
      when : "A1&A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 112.845;
      when : "A1&A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 112.852;
      when : "A1&A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 112.842;
      when : "A1&A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 112.71;
      when : "A1&A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 112.3;
      when : "A1&A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 108.055;
      when : "!A1&!A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 139.76;
      when : "!A1&!A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 118.312;
      when : "!A1&!A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 142.788;
      when : "!A1&!A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 129.102;
      when : "!A1&!A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 160.807;
      when : "!A1&!A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 139.359;
      when : "!A1&!A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 162.411;
      when : "!A1&!A2&A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 111.649;
      when : "!A1&A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 143.354;
      when : "!A1&A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 121.906;
      when : "!A1&A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 151.873;
      when : "!A1&A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 160.807;
      when : "!A1&A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 192.512;
      when : "!A1&A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 171.064;
      when : "!A1&A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 182.034;
      when : "!A1&A2&A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 109.201;
      when : "A1&!A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 140.906;
      when : "A1&!A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 119.458;
      when : "A1&!A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 162.411;
      when : "A1&!A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 139.359;
      when : "A1&!A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 171.064;
      when : "A1&!A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 149.616;
      when : "A1&!A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 182.034;
      when : "A1&!A2&A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 119.452;
      when : "A1&A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 151.157;
      when : "A1&A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 129.709;
      when : "A1&A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 182.034;
      when : "A1&A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 162.411;
      when : "A1&A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 182.034;
      when : "A1&A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 182.034;
      when : "A1&A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 201.657;
      when : "A1&A2&A3&B1&B2&CLK";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00126186;
      rise_capacitance : 0.00158818;
      fall_capacitance : 0.000935533;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.137804, 0.240503, 0.388202, 0.599651", \
            "0.322661, 0.40636, 0.547559, 0.751008", \
            "0.525331, 0.60703, 0.773229, 1.00968", \
            "0.798313, 0.877012, 1.07521, 1.36166" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0785725, -0.204093, -0.355863, -0.575133", \
            "-0.242319, -0.36134, -0.51011, -0.72138", \
            "-0.409815, -0.552836, -0.737606, -0.988378", \
            "-0.648561, -0.811582, -1.03985, -1.34262" \
          );
        }
      }
    }
    pin (A2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00124343;
      rise_capacitance : 0.00151295;
      fall_capacitance : 0.000973908;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.149054, 0.254878, 0.410702, 0.630276", \
            "0.318911, 0.410235, 0.558059, 0.770383", \
            "0.509081, 0.596905, 0.765229, 1.00456", \
            "0.766438, 0.850512, 1.05009, 1.33567" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.088885, -0.22128, -0.381175, -0.607945", \
            "-0.242631, -0.367027, -0.523172, -0.745692", \
            "-0.402627, -0.545773, -0.731168, -0.98269", \
            "-0.628248, -0.789144, -1.01579, -1.31706" \
          );
        }
      }
    }
    pin (A3) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00121102;
      rise_capacitance : 0.00148023;
      fall_capacitance : 0.000941817;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.155616, 0.26519, 0.427264, 0.653088", \
            "0.305473, 0.403547, 0.557621, 0.778445", \
            "0.470018, 0.563092, 0.734666, 0.976492", \
            "0.692375, 0.781699, 0.983022, 1.26735" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0954473, -0.233468, -0.399613, -0.632008", \
            "-0.232319, -0.36234, -0.525485, -0.75588", \
            "-0.36919, -0.514211, -0.701356, -0.955503", \
            "-0.561061, -0.723082, -0.949225, -1.24937" \
          );
        }
      }
    }
    pin (B1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00125883;
      rise_capacitance : 0.00158834;
      fall_capacitance : 0.000929317;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.108154, 0.227398, 0.377579, 0.58776", \
            "0.285024, 0.380268, 0.524449, 0.72863", \
            "0.460956, 0.5542, 0.721381, 0.957562", \
            "0.689388, 0.779632, 0.979813, 1.26299" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0615237, -0.196745, -0.348841, -0.564687", \
            "-0.212149, -0.33987, -0.489966, -0.702312", \
            "-0.353399, -0.50212, -0.687216, -0.937062", \
            "-0.548087, -0.717808, -0.944904, -1.24475" \
          );
        }
      }
    }
    pin (B2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0011714;
      rise_capacitance : 0.00141752;
      fall_capacitance : 0.000925283;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115654, 0.239273, 0.397579, 0.614635", \
            "0.278149, 0.382268, 0.533074, 0.74638", \
            "0.442206, 0.542075, 0.713631, 0.952187", \
            "0.656888, 0.753007, 0.954563, 1.23787" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0680862, -0.210808, -0.370404, -0.593125", \
            "-0.210587, -0.343559, -0.501905, -0.723376", \
            "-0.344337, -0.494559, -0.681155, -0.932626", \
            "-0.527775, -0.695997, -0.921593, -1.22006" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00272284;
      rise_capacitance : 0.0027589;
      fall_capacitance : 0.00268678;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(CLK & ((A1 & A2 & A3) | (B1 & B2)))";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.162167, 0.258963, 0.31462, 0.403791, 0.551115, 0.795314, 1.20153", \
            "0.190288, 0.286938, 0.342599, 0.431814, 0.579209, 0.82358, 1.23001", \
            "0.214257, 0.310791, 0.366473, 0.455728, 0.603164, 0.84756, 1.254", \
            "0.256658, 0.354605, 0.410433, 0.499803, 0.64734, 0.8918, 1.29828", \
            "0.325086, 0.429337, 0.486678, 0.577265, 0.725372, 0.970225, 1.37697", \
            "0.443311, 0.559009, 0.619111, 0.712353, 0.863528, 1.11128, 1.51979", \
            "0.659816, 0.794709, 0.860201, 0.958524, 1.1147, 1.36802, 1.78354" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420145, 0.139485, 0.208451, 0.324604, 0.521156, 0.850034, 1.39876", \
            "0.0420152, 0.139506, 0.208458, 0.324601, 0.521157, 0.850041, 1.39875", \
            "0.0420574, 0.13954, 0.208472, 0.324608, 0.521149, 0.850042, 1.39876", \
            "0.0444289, 0.140197, 0.208752, 0.324707, 0.521169, 0.850056, 1.39876", \
            "0.0500675, 0.145175, 0.21258, 0.326979, 0.522071, 0.850123, 1.39876", \
            "0.0599646, 0.15379, 0.219547, 0.332552, 0.526676, 0.853317, 1.39993", \
            "0.0730641, 0.168099, 0.23161, 0.341817, 0.533714, 0.859863, 1.40633" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0668532, 0.131367, 0.172309, 0.239153, 0.35024, 0.534583, 0.841173", \
            "0.100132, 0.164354, 0.205347, 0.272309, 0.383626, 0.568349, 0.875435", \
            "0.128275, 0.192887, 0.23385, 0.30082, 0.412214, 0.597129, 0.904506", \
            "0.167998, 0.234781, 0.275835, 0.342715, 0.454059, 0.639064, 0.946725", \
            "0.219534, 0.290841, 0.331923, 0.398906, 0.510371, 0.695281, 1.00304", \
            "0.281037, 0.361501, 0.403001, 0.469989, 0.58137, 0.766414, 1.07435", \
            "0.347709, 0.44405, 0.487631, 0.555425, 0.66739, 0.852967, 1.1611" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240288, 0.100069, 0.154033, 0.243518, 0.393509, 0.64367, 1.0608", \
            "0.0239325, 0.0998715, 0.153879, 0.243416, 0.393447, 0.64364, 1.06079", \
            "0.0264475, 0.0999241, 0.153787, 0.243323, 0.393396, 0.643603, 1.06077", \
            "0.0319624, 0.101721, 0.154691, 0.243734, 0.393475, 0.643615, 1.06078", \
            "0.0416639, 0.10559, 0.157263, 0.245469, 0.394652, 0.644308, 1.06097", \
            "0.056381, 0.114149, 0.162827, 0.248915, 0.397186, 0.646356, 1.0624", \
            "0.076559, 0.131868, 0.175787, 0.257556, 0.403297, 0.651158, 1.06616" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134533, 0.23123, 0.286867, 0.376062, 0.523445, 0.767768, 1.1741", \
            "0.162588, 0.259016, 0.314703, 0.403972, 0.551428, 0.795832, 1.20227", \
            "0.193796, 0.289961, 0.345686, 0.435037, 0.582586, 0.82707, 1.23357", \
            "0.254142, 0.351878, 0.407718, 0.497187, 0.644871, 0.889487, 1.2961", \
            "0.352673, 0.457814, 0.515221, 0.605879, 0.754124, 0.999165, 1.40611", \
            "0.511586, 0.633265, 0.693811, 0.787557, 0.93945, 1.18774, 1.59662", \
            "0.777362, 0.928005, 0.996408, 1.09751, 1.25651, 1.51248, 1.93035" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420143, 0.139491, 0.208451, 0.324601, 0.521152, 0.850035, 1.39875", \
            "0.0420202, 0.139529, 0.208469, 0.324606, 0.521153, 0.850035, 1.39875", \
            "0.0421602, 0.139612, 0.208507, 0.324617, 0.521154, 0.850036, 1.39874", \
            "0.0461165, 0.140587, 0.208924, 0.324746, 0.521174, 0.850037, 1.39874", \
            "0.0557752, 0.145777, 0.212777, 0.327007, 0.521966, 0.850076, 1.39875", \
            "0.0701262, 0.15476, 0.219023, 0.33181, 0.526198, 0.853039, 1.39965", \
            "0.0868536, 0.171581, 0.231298, 0.33945, 0.531243, 0.858515, 1.40552" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145107, 0.241749, 0.297389, 0.386596, 0.533992, 0.778328, 1.18467", \
            "0.172436, 0.26895, 0.324615, 0.413854, 0.561289, 0.805682, 1.21212", \
            "0.200645, 0.296984, 0.352697, 0.442003, 0.589503, 0.833949, 1.24043", \
            "0.255276, 0.353217, 0.409085, 0.498542, 0.646183, 0.890744, 1.29732", \
            "0.346851, 0.451706, 0.508988, 0.599531, 0.747712, 0.99268, 1.39955", \
            "0.496547, 0.615834, 0.675987, 0.769252, 0.920564, 1.16838, 1.577", \
            "0.747305, 0.891884, 0.958728, 1.0581, 1.2153, 1.46962, 1.886" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420132, 0.139502, 0.208456, 0.324602, 0.521152, 0.850035, 1.39875", \
            "0.0420217, 0.139519, 0.208465, 0.324604, 0.521152, 0.850034, 1.39875", \
            "0.0421523, 0.139582, 0.208494, 0.324611, 0.521154, 0.850033, 1.39874", \
            "0.0454789, 0.140442, 0.20887, 0.324722, 0.521172, 0.850036, 1.39874", \
            "0.0534276, 0.145461, 0.212505, 0.326791, 0.521893, 0.850075, 1.39874", \
            "0.0664281, 0.154436, 0.219062, 0.331738, 0.525949, 0.852798, 1.3996", \
            "0.082513, 0.170425, 0.23121, 0.339876, 0.531583, 0.858404, 1.40534" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.151632, 0.24828, 0.303921, 0.393127, 0.540523, 0.78486, 1.19117", \
            "0.178222, 0.274789, 0.330444, 0.419669, 0.567091, 0.811473, 1.21791", \
            "0.2029, 0.299351, 0.355046, 0.444321, 0.591786, 0.836205, 1.24267", \
            "0.249885, 0.347974, 0.403846, 0.493274, 0.640866, 0.88538, 1.29191", \
            "0.328749, 0.433597, 0.490897, 0.581454, 0.729631, 0.974562, 1.38139", \
            "0.457961, 0.576296, 0.636535, 0.729836, 0.88108, 1.12886, 1.53751", \
            "0.67394, 0.816052, 0.882635, 0.981749, 1.13866, 1.39275, 1.80897" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420037, 0.1395, 0.208455, 0.324603, 0.521152, 0.850034, 1.39875", \
            "0.0420202, 0.13951, 0.208461, 0.324604, 0.521152, 0.850034, 1.39875", \
            "0.0421214, 0.139557, 0.208482, 0.324609, 0.521152, 0.850035, 1.39875", \
            "0.0450358, 0.140397, 0.208847, 0.324719, 0.521169, 0.850037, 1.39875", \
            "0.05194, 0.145382, 0.212491, 0.326806, 0.521948, 0.850085, 1.39875", \
            "0.0638596, 0.154601, 0.219546, 0.332113, 0.526123, 0.852886, 1.39969", \
            "0.0796942, 0.170685, 0.232254, 0.341126, 0.532582, 0.858984, 1.40572" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107806, 0.194748, 0.247585, 0.333552, 0.476536, 0.714195, 1.10985", \
            "0.138026, 0.22469, 0.277613, 0.363679, 0.506755, 0.744508, 1.14028", \
            "0.169916, 0.256483, 0.309457, 0.395609, 0.538776, 0.776603, 1.17244", \
            "0.225472, 0.314636, 0.367707, 0.45394, 0.597214, 0.835148, 1.23107", \
            "0.312423, 0.409019, 0.463384, 0.550908, 0.694757, 0.933096, 1.32933", \
            "0.448652, 0.561839, 0.618954, 0.708847, 0.855855, 1.09748, 1.49569", \
            "0.670638, 0.812531, 0.876868, 0.973246, 1.1266, 1.37498, 1.78154" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347867, 0.131517, 0.201021, 0.317416, 0.513347, 0.84039, 1.38568", \
            "0.0348226, 0.131549, 0.201032, 0.317416, 0.513346, 0.840392, 1.38568", \
            "0.0355352, 0.131662, 0.201075, 0.317428, 0.513349, 0.840392, 1.38568", \
            "0.0409746, 0.133236, 0.201727, 0.317555, 0.513359, 0.840392, 1.38568", \
            "0.0512708, 0.137944, 0.20535, 0.319915, 0.514479, 0.84046, 1.38569", \
            "0.0659537, 0.147134, 0.21114, 0.324008, 0.51828, 0.843673, 1.38702", \
            "0.0830566, 0.164283, 0.223482, 0.331456, 0.523067, 0.848887, 1.39295" \
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.114469, 0.201266, 0.254045, 0.339961, 0.482908, 0.720542, 1.11616", \
            "0.143258, 0.229944, 0.282795, 0.368774, 0.511772, 0.749466, 1.14521", \
            "0.171827, 0.258515, 0.311443, 0.39751, 0.540581, 0.778325, 1.1741", \
            "0.222535, 0.311699, 0.364786, 0.450988, 0.59419, 0.832038, 1.22789", \
            "0.30366, 0.39947, 0.453724, 0.540986, 0.68477, 0.923014, 1.31915", \
            "0.431606, 0.541473, 0.598175, 0.687599, 0.834063, 1.07509, 1.47306", \
            "0.639431, 0.773996, 0.836629, 0.931273, 1.08289, 1.32973, 1.73491" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347778, 0.131526, 0.201029, 0.317418, 0.513346, 0.84039, 1.38568", \
            "0.0348238, 0.131545, 0.201034, 0.317418, 0.513348, 0.840392, 1.38568", \
            "0.0354263, 0.131634, 0.201066, 0.317425, 0.513346, 0.84039, 1.38568", \
            "0.0396618, 0.13299, 0.201644, 0.317541, 0.51336, 0.840392, 1.38568", \
            "0.0480671, 0.137473, 0.204924, 0.31958, 0.514275, 0.840469, 1.38568", \
            "0.0612961, 0.146177, 0.210913, 0.323833, 0.517872, 0.843304, 1.38684", \
            "0.0777256, 0.162177, 0.222671, 0.331516, 0.523215, 0.848737, 1.39265" \
          );
        }
      }
    }
  }
}
