/*
 Library idom_typ_1p20V_25C: the Inlet-Domino cells idom_ao32_1 at typ_1p20V_25C
 (mos_tt of cornerMOSlv.lib, 1.2 V, 25 C), ngspice 45.
 Written by char/liberty.py from build/char/typ_1p20V_25C/<cell>/results.json (char/characterize.py).
 Delays 50-50 %, transitions 20-80 % of VDD; input ramps are linear over slew/0.6.
 idom_ao32_1: netlist under test extracted build/extract/idom_ao32_1.spice (sha256 5e019339256a49a6...).
   CLK -> Y: inputs static; entry-wise the slower of the states A1=1,A2=1,A3=1,B1=0,B2=0; A1=0,A2=0,A3=0,B1=1,B2=1 (cell_rise, transitions and cell_fall each the larger value).
   A1 -> Y (rise only): CLK high, A2=1,A3=1,B1=0,B2=0.
   A2 -> Y (rise only): CLK high, A1=1,A3=1,B1=0,B2=0.
   A3 -> Y (rise only): CLK high, A1=1,A2=1,B1=0,B2=0.
   B1 -> Y (rise only): CLK high, A1=0,A2=0,A3=0,B2=1.
   B2 -> Y (rise only): CLK high, A1=0,A2=0,A3=0,B1=1.
 setup_falling: least (clock 50 % fall) - (data 50 % rise) with which the output still
   reaches 0.9 VDD; hold_falling: least (data 50 % rise) - (clock 50 % fall) with which
   the output stays below 0.1 VDD (1 fF on the output, data-arc state, search to 1 ps).
 Pin capacitance: charge from the pin's source over a 0.0966 ns ramp / VDD;
   data pins rise during evaluation (output switching), fall during precharge.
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
            "0.138274, 0.240084, 0.387829, 0.599489", \
            "0.32292, 0.406761, 0.547509, 0.750989", \
            "0.525813, 0.607804, 0.772872, 1.00933", \
            "0.797905, 0.877517, 1.07531, 1.3617" \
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
            "-0.0786021, -0.204298, -0.356715, -0.57575", \
            "-0.242503, -0.361561, -0.510006, -0.721607", \
            "-0.410712, -0.552966, -0.738301, -0.988165", \
            "-0.64869, -0.811563, -1.03987, -1.34357" \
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
            "0.148843, 0.254891, 0.410366, 0.629853", \
            "0.319046, 0.410034, 0.558125, 0.770453", \
            "0.509484, 0.596399, 0.765038, 1.00419", \
            "0.766833, 0.850452, 1.04988, 1.33542" \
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
            "-0.0896715, -0.221733, -0.381555, -0.608375", \
            "-0.243155, -0.367463, -0.52358, -0.745968", \
            "-0.402988, -0.545813, -0.731636, -0.983025", \
            "-0.628757, -0.789883, -1.01615, -1.3173" \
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
            "0.155368, 0.265871, 0.427173, 0.653004", \
            "0.305488, 0.403213, 0.557915, 0.777988", \
            "0.47026, 0.563573, 0.73456, 0.976739", \
            "0.692861, 0.781425, 0.982811, 1.26748" \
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
            "-0.0961963, -0.233747, -0.399936, -0.632417", \
            "-0.232363, -0.362747, -0.525921, -0.75601", \
            "-0.369234, -0.514367, -0.701724, -0.955574", \
            "-0.560987, -0.723429, -0.949541, -1.24935" \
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
            "0.108638, 0.227334, 0.377668, 0.587489", \
            "0.285379, 0.380415, 0.524239, 0.728768", \
            "0.46063, 0.553562, 0.721516, 0.957909", \
            "0.68967, 0.77946, 0.979684, 1.26281" \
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
            "-0.0620705, -0.196839, -0.348912, -0.56484", \
            "-0.212665, -0.339973, -0.490694, -0.701859", \
            "-0.353513, -0.502621, -0.687932, -0.937447", \
            "-0.54807, -0.718068, -0.944883, -1.24479" \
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
      rise_capacitance : 0.00141751;
      fall_capacitance : 0.000925283;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115296, 0.239205, 0.397359, 0.614455", \
            "0.27772, 0.382486, 0.533273, 0.746188", \
            "0.442087, 0.541902, 0.713139, 0.952526", \
            "0.657113, 0.752753, 0.954402, 1.23804" \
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
            "-0.0687282, -0.211408, -0.370978, -0.593705", \
            "-0.211087, -0.344283, -0.502177, -0.723927", \
            "-0.344916, -0.495204, -0.681465, -0.932798", \
            "-0.527892, -0.696621, -0.921977, -1.22002" \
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
            "0.162263, 0.259033, 0.314689, 0.40386, 0.551184, 0.795383, 1.2016", \
            "0.190382, 0.287008, 0.342668, 0.431883, 0.579278, 0.823649, 1.23008", \
            "0.214352, 0.31086, 0.366542, 0.455797, 0.603232, 0.847629, 1.25407", \
            "0.256756, 0.354674, 0.410502, 0.499872, 0.647409, 0.89187, 1.29835", \
            "0.325197, 0.429411, 0.48675, 0.577337, 0.725443, 0.970297, 1.37704", \
            "0.443437, 0.559091, 0.61919, 0.71243, 0.863605, 1.11136, 1.51987", \
            "0.659966, 0.794803, 0.860289, 0.958609, 1.11478, 1.3681, 1.78363" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420791, 0.139545, 0.20851, 0.324664, 0.521215, 0.850093, 1.39882", \
            "0.0420761, 0.139565, 0.208518, 0.32466, 0.521217, 0.8501, 1.39881", \
            "0.0421181, 0.139598, 0.208532, 0.324668, 0.521209, 0.850101, 1.39882", \
            "0.0444887, 0.140254, 0.208809, 0.324766, 0.521228, 0.850115, 1.39881", \
            "0.0501289, 0.145232, 0.212638, 0.327039, 0.522129, 0.850182, 1.39881", \
            "0.060025, 0.153844, 0.219607, 0.332611, 0.526735, 0.853376, 1.39999", \
            "0.0731664, 0.168151, 0.231671, 0.341875, 0.533774, 0.859922, 1.40639" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0669065, 0.131409, 0.17235, 0.239194, 0.350281, 0.534624, 0.841213", \
            "0.100185, 0.164395, 0.205389, 0.272351, 0.383668, 0.568391, 0.875476", \
            "0.128331, 0.192929, 0.233893, 0.300863, 0.412257, 0.597172, 0.904549", \
            "0.168063, 0.234827, 0.275882, 0.342761, 0.454105, 0.63911, 0.946771", \
            "0.219616, 0.290893, 0.331975, 0.398957, 0.510422, 0.695331, 1.00309", \
            "0.281144, 0.361561, 0.403059, 0.470047, 0.581428, 0.766471, 1.07441", \
            "0.347842, 0.444124, 0.487702, 0.555494, 0.667458, 0.853034, 1.16116" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240708, 0.10011, 0.154076, 0.24356, 0.393552, 0.643712, 1.06084", \
            "0.0239681, 0.0999131, 0.153922, 0.243458, 0.393489, 0.643682, 1.06083", \
            "0.026482, 0.0999659, 0.153829, 0.243366, 0.393438, 0.643645, 1.06081", \
            "0.0320007, 0.101763, 0.154734, 0.243776, 0.393517, 0.643657, 1.06082", \
            "0.0417018, 0.105631, 0.157304, 0.245511, 0.394695, 0.644351, 1.06101", \
            "0.0564121, 0.11419, 0.162868, 0.248959, 0.397228, 0.646399, 1.06244", \
            "0.0765987, 0.131913, 0.175831, 0.257602, 0.40334, 0.651202, 1.0662" \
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
            "0.134629, 0.231299, 0.286935, 0.376131, 0.523514, 0.767838, 1.17417", \
            "0.162682, 0.259085, 0.314771, 0.40404, 0.551497, 0.795901, 1.20234", \
            "0.193889, 0.290029, 0.345754, 0.435105, 0.582654, 0.827139, 1.23364", \
            "0.254242, 0.351948, 0.407787, 0.497256, 0.644941, 0.889556, 1.29617", \
            "0.352794, 0.457892, 0.515296, 0.605953, 0.754198, 0.999239, 1.40618", \
            "0.511733, 0.633355, 0.693897, 0.787641, 0.939533, 1.18782, 1.5967", \
            "0.777547, 0.928116, 0.996512, 1.09761, 1.2566, 1.51258, 1.93044" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420789, 0.13955, 0.20851, 0.324661, 0.521212, 0.850094, 1.39881", \
            "0.0420815, 0.139588, 0.208528, 0.324665, 0.521212, 0.850095, 1.3988", \
            "0.0422203, 0.139671, 0.208567, 0.324677, 0.521214, 0.850095, 1.3988", \
            "0.046173, 0.140644, 0.208982, 0.324805, 0.521233, 0.850096, 1.3988", \
            "0.0558311, 0.145833, 0.212835, 0.327066, 0.522025, 0.850136, 1.3988", \
            "0.0702031, 0.154815, 0.219083, 0.331871, 0.526258, 0.853098, 1.3997", \
            "0.0869342, 0.17164, 0.231355, 0.339511, 0.531303, 0.858575, 1.40558" \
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
            "0.145201, 0.241818, 0.297458, 0.386664, 0.534061, 0.778397, 1.18474", \
            "0.172531, 0.269019, 0.324683, 0.413923, 0.561358, 0.805751, 1.21219", \
            "0.200739, 0.297053, 0.352765, 0.442071, 0.589571, 0.834018, 1.2405", \
            "0.255375, 0.353286, 0.409154, 0.498611, 0.646252, 0.890814, 1.29739", \
            "0.346966, 0.451782, 0.509062, 0.599604, 0.747785, 0.992753, 1.39962", \
            "0.496689, 0.615921, 0.67607, 0.769334, 0.920644, 1.16846, 1.57708", \
            "0.747494, 0.89199, 0.958827, 1.0582, 1.21539, 1.46971, 1.88609" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420737, 0.139561, 0.208516, 0.324662, 0.521211, 0.850094, 1.3988", \
            "0.0420831, 0.139578, 0.208524, 0.324663, 0.521212, 0.850093, 1.39881", \
            "0.0422169, 0.139639, 0.208553, 0.32467, 0.521214, 0.850093, 1.3988", \
            "0.0455425, 0.140501, 0.208929, 0.324781, 0.521231, 0.850095, 1.3988", \
            "0.0534957, 0.145519, 0.212562, 0.326851, 0.521952, 0.850134, 1.3988", \
            "0.0664993, 0.154491, 0.219122, 0.331798, 0.526009, 0.852857, 1.39966", \
            "0.0825991, 0.170483, 0.231272, 0.339936, 0.531642, 0.858465, 1.4054" \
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
            "0.151727, 0.248349, 0.30399, 0.393196, 0.540592, 0.784929, 1.19124", \
            "0.178317, 0.274858, 0.330513, 0.419737, 0.567159, 0.811543, 1.21798", \
            "0.202995, 0.299419, 0.355115, 0.44439, 0.591855, 0.836274, 1.24273", \
            "0.249985, 0.348044, 0.403915, 0.493342, 0.640935, 0.885449, 1.29198", \
            "0.328862, 0.433672, 0.49097, 0.581526, 0.729704, 0.974634, 1.38146", \
            "0.458102, 0.576381, 0.636616, 0.729916, 0.881159, 1.12894, 1.53759", \
            "0.674107, 0.816153, 0.88273, 0.98184, 1.13875, 1.39284, 1.80906" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420702, 0.139558, 0.208514, 0.324662, 0.521211, 0.850093, 1.39881", \
            "0.0420823, 0.139569, 0.20852, 0.324664, 0.521212, 0.850094, 1.39881", \
            "0.0421856, 0.139616, 0.208541, 0.324668, 0.521212, 0.850094, 1.39881", \
            "0.0450969, 0.140453, 0.208905, 0.324779, 0.521229, 0.850096, 1.3988", \
            "0.0520097, 0.145437, 0.21255, 0.326864, 0.522007, 0.850145, 1.39881", \
            "0.0639221, 0.154657, 0.219604, 0.332172, 0.526182, 0.852945, 1.39975", \
            "0.0797685, 0.170738, 0.232312, 0.341184, 0.532641, 0.859044, 1.40578" \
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
            "0.107886, 0.194809, 0.247646, 0.333613, 0.476597, 0.714256, 1.10991", \
            "0.138105, 0.22475, 0.277673, 0.363739, 0.506816, 0.744568, 1.14034", \
            "0.169995, 0.256544, 0.309517, 0.39567, 0.538837, 0.776664, 1.1725", \
            "0.22556, 0.3147, 0.36777, 0.454003, 0.597277, 0.835212, 1.23114", \
            "0.312531, 0.40909, 0.463454, 0.550976, 0.694825, 0.933164, 1.3294", \
            "0.44879, 0.561922, 0.619034, 0.708925, 0.855931, 1.09755, 1.49577", \
            "0.670823, 0.812634, 0.876965, 0.973338, 1.12669, 1.37507, 1.78163" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0348422, 0.131574, 0.201079, 0.317474, 0.513404, 0.840448, 1.38574", \
            "0.0348765, 0.131606, 0.201089, 0.317473, 0.513402, 0.840449, 1.38574", \
            "0.0355912, 0.131718, 0.201132, 0.317485, 0.513407, 0.840449, 1.38574", \
            "0.0410234, 0.133291, 0.201783, 0.317613, 0.513416, 0.840448, 1.38574", \
            "0.0513175, 0.138, 0.205407, 0.319973, 0.514536, 0.840517, 1.38574", \
            "0.0660281, 0.147188, 0.211199, 0.324066, 0.518337, 0.843729, 1.38708", \
            "0.0831584, 0.164345, 0.223537, 0.331514, 0.523126, 0.848945, 1.39301" \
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
            "0.114549, 0.201327, 0.254106, 0.340022, 0.482969, 0.720603, 1.11622", \
            "0.143337, 0.230005, 0.282855, 0.368835, 0.511833, 0.749527, 1.14527", \
            "0.171906, 0.258575, 0.311503, 0.397571, 0.540642, 0.778386, 1.17416", \
            "0.222621, 0.311761, 0.364848, 0.45105, 0.594253, 0.8321, 1.22795", \
            "0.303765, 0.399539, 0.453791, 0.541053, 0.684837, 0.923081, 1.31922", \
            "0.431741, 0.541553, 0.598251, 0.687675, 0.834137, 1.07517, 1.47313", \
            "0.639598, 0.774093, 0.836721, 0.931361, 1.08298, 1.32981, 1.73499" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0348316, 0.131582, 0.201086, 0.317475, 0.513403, 0.840446, 1.38574", \
            "0.034879, 0.131602, 0.201091, 0.317475, 0.513405, 0.840449, 1.38574", \
            "0.0354829, 0.13169, 0.201123, 0.317483, 0.513403, 0.840447, 1.38574", \
            "0.0397216, 0.133045, 0.2017, 0.317598, 0.513417, 0.840449, 1.38574", \
            "0.0481154, 0.137527, 0.20498, 0.319636, 0.514332, 0.840526, 1.38574", \
            "0.0613519, 0.146228, 0.21097, 0.32389, 0.517929, 0.84336, 1.3869", \
            "0.0778, 0.162236, 0.222726, 0.331575, 0.523275, 0.848794, 1.39271" \
          );
        }
      }
    }
  }
}
