/*
 Library idom_slow_1p08V_125C: the Inlet-Domino cells idom_ao32_1 at slow_1p08V_125C
 (mos_ss of cornerMOSlv.lib, 1.08 V, 125 C), ngspice 45.
 Written by char/liberty.py from build/char/slow_1p08V_125C/<cell>/results.json (char/characterize.py).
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
library (idom_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.08);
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (idom_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : idom_slow_1p08V_125C;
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
    cell_leakage_power : 531.835;
    leakage_power () {
      value : 452.585;
      when : "!A1&!A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 461.161;
      when : "!A1&!A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 460.636;
      when : "!A1&!A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 526.344;
      when : "!A1&!A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 455.621;
      when : "!A1&!A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 462.141;
      when : "!A1&!A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 461.76;
      when : "!A1&!A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 526.711;
      when : "!A1&!A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 454.821;
      when : "!A1&A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 461.793;
      when : "!A1&A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 461.376;
      when : "!A1&A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 526.426;
      when : "!A1&A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 462.141;
      when : "!A1&A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 464.71;
      when : "!A1&A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 464.686;
      when : "!A1&A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 527.048;
      when : "!A1&A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 455.012;
      when : "A1&!A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 462.139;
      when : "A1&!A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 461.711;
      when : "A1&!A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 526.793;
      when : "A1&!A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 461.76;
      when : "A1&!A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 464.686;
      when : "A1&!A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 464.623;
      when : "A1&!A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 527.133;
      when : "A1&!A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 461.638;
      when : "A1&A2&!A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 464.794;
      when : "A1&A2&!A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 464.708;
      when : "A1&A2&!A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 527.203;
      when : "A1&A2&!A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 525.61;
      when : "A1&A2&A3&!B1&!B2&!CLK";
    }
    leakage_power () {
      value : 525.938;
      when : "A1&A2&A3&!B1&B2&!CLK";
    }
    leakage_power () {
      value : 526.032;
      when : "A1&A2&A3&B1&!B2&!CLK";
    }
    leakage_power () {
      value : 527.977;
      when : "A1&A2&A3&B1&B2&!CLK";
    }
    leakage_power () {
      value : 472.822;
      when : "!A1&!A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 553.778;
      when : "!A1&!A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 540.336;
      when : "!A1&!A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 605.775;
      when : "!A1&!A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 487.031;
      when : "!A1&!A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 567.987;
      when : "!A1&!A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 554.546;
      when : "!A1&!A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 609.093;
      when : "!A1&!A2&A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 484.362;
      when : "!A1&A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 565.317;
      when : "!A1&A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 551.876;
      when : "!A1&A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 609.054;
      when : "!A1&A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 567.986;
      when : "!A1&A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 648.941;
      when : "!A1&A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 635.5;
      when : "!A1&A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 612.41;
      when : "!A1&A2&A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 483.675;
      when : "A1&!A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 564.63;
      when : "A1&!A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 551.189;
      when : "A1&!A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 609.093;
      when : "A1&!A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 554.545;
      when : "A1&!A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 635.5;
      when : "A1&!A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 622.059;
      when : "A1&!A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 612.41;
      when : "A1&!A2&A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 549.76;
      when : "A1&A2&!A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 630.714;
      when : "A1&A2&!A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 617.273;
      when : "A1&A2&!A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 612.41;
      when : "A1&A2&!A3&B1&B2&CLK";
    }
    leakage_power () {
      value : 609.094;
      when : "A1&A2&A3&!B1&!B2&CLK";
    }
    leakage_power () {
      value : 612.411;
      when : "A1&A2&A3&!B1&B2&CLK";
    }
    leakage_power () {
      value : 612.411;
      when : "A1&A2&A3&B1&!B2&CLK";
    }
    leakage_power () {
      value : 615.726;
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
      capacitance : 0.00122975;
      rise_capacitance : 0.0015374;
      fall_capacitance : 0.000922107;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.231319, 0.33228, 0.51983, 0.78835", \
            "0.433178, 0.515483, 0.687596, 0.93852", \
            "0.693756, 0.761742, 0.94359, 1.21326", \
            "1.0437, 1.10132, 1.30311, 1.615" \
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
            "-0.133664, -0.275307, -0.469118, -0.748289", \
            "-0.323329, -0.443253, -0.624083, -0.889591", \
            "-0.540342, -0.675057, -0.881502, -1.16812", \
            "-0.841468, -0.991132, -1.2349, -1.57337" \
          );
        }
      }
    }
    pin (A2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00120429;
      rise_capacitance : 0.00144801;
      fall_capacitance : 0.000960565;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.24741, 0.350945, 0.547394, 0.827428", \
            "0.439365, 0.530533, 0.71238, 0.977429", \
            "0.688248, 0.764022, 0.953603, 1.23144", \
            "1.02929, 1.09446, 1.30087, 1.61625" \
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
            "-0.149755, -0.296557, -0.500824, -0.79032", \
            "-0.332137, -0.464196, -0.656933, -0.934671", \
            "-0.545742, -0.683455, -0.894259, -1.18831", \
            "-0.843822, -0.992905, -1.23724, -1.57657" \
          );
        }
      }
    }
    pin (A3) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00117707;
      rise_capacitance : 0.00142461;
      fall_capacitance : 0.000929528;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.25878, 0.363945, 0.569786, 0.85902", \
            "0.433906, 0.529941, 0.722226, 0.99841", \
            "0.653688, 0.735032, 0.933102, 1.21846", \
            "0.957584, 1.02728, 1.24006, 1.55886" \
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
            "-0.160614, -0.312454, -0.52528, -0.823945", \
            "-0.328178, -0.46911, -0.671492, -0.959055", \
            "-0.517154, -0.659141, -0.875562, -1.17744", \
            "-0.780826, -0.931518, -1.17838, -1.51962" \
          );
        }
      }
    }
    pin (B1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00122728;
      rise_capacitance : 0.00153748;
      fall_capacitance : 0.000917079;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.179362, 0.305912, 0.499445, 0.768587", \
            "0.38271, 0.483372, 0.659191, 0.911511", \
            "0.616668, 0.700817, 0.889051, 1.16095", \
            "0.922498, 0.995281, 1.20313, 1.5156" \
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
            "-0.102027, -0.259879, -0.45526, -0.731271", \
            "-0.285578, -0.420665, -0.602705, -0.866055", \
            "-0.47524, -0.621898, -0.831536, -1.11986", \
            "-0.731938, -0.893054, -1.13846, -1.47558" \
          );
        }
      }
    }
    pin (B2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00113864;
      rise_capacitance : 0.00136281;
      fall_capacitance : 0.000914471;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.189711, 0.321002, 0.524856, 0.804455", \
            "0.382175, 0.493743, 0.680745, 0.947021", \
            "0.60661, 0.701233, 0.897217, 1.17781", \
            "0.904904, 0.986673, 1.20063, 1.51748" \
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
            "-0.113113, -0.277143, -0.483431, -0.769845", \
            "-0.290457, -0.436728, -0.631687, -0.90762", \
            "-0.478359, -0.62919, -0.843257, -1.13859", \
            "-0.733514, -0.894448, -1.14093, -1.47965" \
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
      capacitance : 0.00261621;
      rise_capacitance : 0.00264887;
      fall_capacitance : 0.00258356;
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
            "0.267196, 0.42069, 0.508095, 0.648, 0.879008, 1.26219, 1.89966", \
            "0.299016, 0.452389, 0.539825, 0.679813, 0.911031, 1.29431, 1.93179", \
            "0.327217, 0.480473, 0.567914, 0.707936, 0.939199, 1.32251, 1.96001", \
            "0.379317, 0.532409, 0.619911, 0.760011, 0.991345, 1.37471, 2.01226", \
            "0.472284, 0.629325, 0.717235, 0.857629, 1.08918, 1.47272, 2.11039", \
            "0.6264, 0.796924, 0.888135, 1.03141, 1.26477, 1.6494, 2.28786", \
            "0.898489, 1.09326, 1.19053, 1.33951, 1.57924, 1.97063, 2.61421" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0671005, 0.217213, 0.323508, 0.502775, 0.806306, 1.31436, 2.16206", \
            "0.0671074, 0.217219, 0.323529, 0.502768, 0.806323, 1.31436, 2.16206", \
            "0.0671401, 0.21724, 0.323539, 0.502781, 0.806322, 1.31436, 2.16206", \
            "0.0672702, 0.217311, 0.32356, 0.502791, 0.806318, 1.31436, 2.16206", \
            "0.0724867, 0.219196, 0.324382, 0.50302, 0.806368, 1.31436, 2.16206", \
            "0.0837607, 0.229102, 0.332413, 0.508306, 0.808895, 1.31478, 2.16206", \
            "0.101746, 0.245658, 0.34599, 0.519132, 0.817993, 1.32209, 2.16573" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102134, 0.208695, 0.277139, 0.389135, 0.575547, 0.885672, 1.402", \
            "0.137146, 0.24354, 0.312064, 0.424189, 0.610867, 0.921126, 1.43748", \
            "0.171836, 0.2779, 0.346448, 0.458609, 0.645329, 0.955634, 1.47202", \
            "0.229283, 0.336361, 0.40481, 0.516962, 0.703716, 1.01405, 1.53049", \
            "0.30918, 0.420545, 0.489101, 0.601162, 0.787685, 1.09792, 1.61433", \
            "0.411637, 0.532525, 0.601123, 0.713181, 0.899845, 1.20993, 1.72604", \
            "0.53201, 0.672167, 0.741794, 0.853857, 1.04045, 1.35061, 1.86686" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0380843, 0.165071, 0.254969, 0.403906, 0.653506, 1.06972, 1.76367", \
            "0.0379244, 0.164942, 0.254871, 0.403847, 0.65346, 1.0697, 1.76366", \
            "0.0380499, 0.164686, 0.254682, 0.403723, 0.6534, 1.06967, 1.76363", \
            "0.0432393, 0.164988, 0.254552, 0.403571, 0.653292, 1.06961, 1.76361", \
            "0.0542833, 0.168506, 0.256541, 0.404537, 0.653645, 1.06966, 1.76363", \
            "0.0734808, 0.176442, 0.261647, 0.407974, 0.656014, 1.07112, 1.76423", \
            "0.102056, 0.194332, 0.273204, 0.415181, 0.661247, 1.07539, 1.76713" \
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
            "0.224017, 0.377396, 0.464813, 0.604813, 0.836039, 1.21924, 1.85649", \
            "0.250863, 0.404072, 0.49153, 0.631587, 0.862886, 1.24622, 1.8837", \
            "0.280783, 0.433657, 0.52117, 0.661316, 0.892709, 1.27614, 1.9137", \
            "0.346151, 0.498745, 0.586337, 0.726622, 0.958177, 1.34176, 1.97945", \
            "0.471091, 0.628481, 0.71647, 0.857054, 1.08889, 1.47273, 2.11065", \
            "0.676387, 0.85072, 0.942183, 1.08602, 1.31961, 1.70464, 2.34345", \
            "1.01637, 1.22628, 1.32531, 1.47594, 1.71742, 2.11062, 2.75482" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0670997, 0.217205, 0.323513, 0.502765, 0.806304, 1.31435, 2.16205", \
            "0.0670845, 0.21723, 0.323522, 0.502766, 0.806308, 1.31436, 2.16206", \
            "0.0671066, 0.217279, 0.323545, 0.502774, 0.806305, 1.31436, 2.16206", \
            "0.067534, 0.217445, 0.323623, 0.502798, 0.80631, 1.31436, 2.16206", \
            "0.0759565, 0.219898, 0.324692, 0.503118, 0.806366, 1.31436, 2.16206", \
            "0.0941852, 0.229553, 0.332342, 0.508065, 0.808683, 1.31457, 2.16206", \
            "0.119248, 0.247031, 0.344292, 0.516747, 0.816552, 1.32111, 2.16505" \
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
            "0.240107, 0.393398, 0.480821, 0.620837, 0.852081, 1.23529, 1.87255", \
            "0.268538, 0.42176, 0.509192, 0.649234, 0.880533, 1.26389, 1.90138", \
            "0.297155, 0.450185, 0.537655, 0.677744, 0.909092, 1.2925, 1.93005", \
            "0.357798, 0.510621, 0.59819, 0.738404, 0.969874, 1.35339, 1.99105", \
            "0.474475, 0.631661, 0.719639, 0.860185, 1.09194, 1.47569, 2.11354", \
            "0.671803, 0.843875, 0.934914, 1.07818, 1.31148, 1.69628, 2.3349", \
            "1.00398, 1.20582, 1.30326, 1.45228, 1.69212, 2.08369, 2.72703" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0671018, 0.217215, 0.323517, 0.502766, 0.806308, 1.31436, 2.16206", \
            "0.0670867, 0.217227, 0.323523, 0.502765, 0.806305, 1.31435, 2.16206", \
            "0.0671058, 0.217259, 0.323535, 0.502773, 0.806307, 1.31435, 2.16206", \
            "0.0674693, 0.217394, 0.323592, 0.502788, 0.806309, 1.31435, 2.16206", \
            "0.0743386, 0.21953, 0.324519, 0.503066, 0.806353, 1.31436, 2.16206", \
            "0.089354, 0.228989, 0.331826, 0.507603, 0.808385, 1.31455, 2.16206", \
            "0.11174, 0.245678, 0.343985, 0.516652, 0.816072, 1.32063, 2.16478" \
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
            "0.250942, 0.404238, 0.491664, 0.631679, 0.862932, 1.24615, 1.88341", \
            "0.28064, 0.433895, 0.521321, 0.661354, 0.892647, 1.27601, 1.91351", \
            "0.307345, 0.460481, 0.547926, 0.687983, 0.919303, 1.30269, 1.94024", \
            "0.361119, 0.514115, 0.601651, 0.741803, 0.973204, 1.35667, 1.99428", \
            "0.463607, 0.620961, 0.708952, 0.849452, 1.08113, 1.4648, 2.10258", \
            "0.637704, 0.809494, 0.900625, 1.04382, 1.27721, 1.66198, 2.30055", \
            "0.933053, 1.13268, 1.23018, 1.37922, 1.61899, 2.01039, 2.65399" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0670851, 0.217214, 0.323517, 0.502767, 0.806306, 1.31435, 2.16206", \
            "0.0670908, 0.217225, 0.323521, 0.502767, 0.806308, 1.31436, 2.16206", \
            "0.0671044, 0.217246, 0.323525, 0.502767, 0.806306, 1.31436, 2.16206", \
            "0.0673937, 0.217345, 0.323571, 0.502786, 0.806313, 1.31436, 2.16206", \
            "0.0735161, 0.219484, 0.324524, 0.503065, 0.806355, 1.31435, 2.16206", \
            "0.0868114, 0.229191, 0.332046, 0.507789, 0.808493, 1.31467, 2.16206", \
            "0.108038, 0.246332, 0.34534, 0.517825, 0.816624, 1.32099, 2.16505" \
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
            "0.177052, 0.314007, 0.396838, 0.531589, 0.755702, 1.12815, 1.74822", \
            "0.206532, 0.343279, 0.426181, 0.561012, 0.785219, 1.15783, 1.77814", \
            "0.23849, 0.374977, 0.457963, 0.592902, 0.817212, 1.18991, 1.81032", \
            "0.305043, 0.44168, 0.524752, 0.659824, 0.884282, 1.25713, 1.87764", \
            "0.419981, 0.563189, 0.646683, 0.781974, 1.00665, 1.3797, 2.0004", \
            "0.602507, 0.7626, 0.849002, 0.987141, 1.21397, 1.5882, 2.20979", \
            "0.898079, 1.09353, 1.18668, 1.33074, 1.56413, 1.94592, 2.57345" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0551408, 0.204189, 0.311443, 0.491179, 0.793839, 1.29908, 2.1415", \
            "0.0551527, 0.204211, 0.311452, 0.491183, 0.79384, 1.29908, 2.1415", \
            "0.0552387, 0.204255, 0.311463, 0.491186, 0.793838, 1.29908, 2.1415", \
            "0.0569943, 0.204505, 0.311557, 0.491203, 0.793843, 1.29908, 2.1415", \
            "0.0678699, 0.208088, 0.313341, 0.491628, 0.793873, 1.29908, 2.1415", \
            "0.0870483, 0.217189, 0.320176, 0.496663, 0.796746, 1.29981, 2.1415", \
            "0.112766, 0.235231, 0.331962, 0.504485, 0.803753, 1.30645, 2.1454" \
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
            "0.187398, 0.324102, 0.406844, 0.541518, 0.765578, 1.13799, 1.75802", \
            "0.217992, 0.354649, 0.437434, 0.57215, 0.796264, 1.16881, 1.7891", \
            "0.24807, 0.384597, 0.467468, 0.602267, 0.826445, 1.19905, 1.81939", \
            "0.309375, 0.446112, 0.529121, 0.664071, 0.888378, 1.26109, 1.8815", \
            "0.417755, 0.560336, 0.643794, 0.779025, 1.00359, 1.3765, 1.99707", \
            "0.594046, 0.750908, 0.836916, 0.974488, 1.20086, 1.57485, 2.19622", \
            "0.883127, 1.0688, 1.16036, 1.30286, 1.53471, 1.91497, 2.5415" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0551456, 0.20421, 0.311454, 0.491183, 0.793839, 1.29908, 2.1415", \
            "0.0551389, 0.20422, 0.311455, 0.491184, 0.793839, 1.29908, 2.1415", \
            "0.0552171, 0.204249, 0.311463, 0.491186, 0.793836, 1.29907, 2.1415", \
            "0.0565765, 0.204434, 0.311534, 0.4912, 0.793842, 1.29908, 2.14149", \
            "0.0650504, 0.207507, 0.313028, 0.491556, 0.793873, 1.29908, 2.1415", \
            "0.0807253, 0.216225, 0.319434, 0.495983, 0.796234, 1.29968, 2.14149", \
            "0.103885, 0.232744, 0.331142, 0.504172, 0.80313, 1.30577, 2.14494" \
          );
        }
      }
    }
  }
}
