/*
 Library idom_slow_1p08V_125C: the Inlet-Domino cell idom_ao32_1 at slow_1p08V_125C
 (mos_ss of cornerMOSlv.lib, 1.08 V, 125 C), ngspice 45.
 Written by char/liberty.py from build/char/slow_1p08V_125C/results.json (char/characterize.py);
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
            "0.231201, 0.332188, 0.520363, 0.788226", \
            "0.432604, 0.515591, 0.687266, 0.939129", \
            "0.694007, 0.760994, 0.943669, 1.21353", \
            "1.04353, 1.10152, 1.3032, 1.61506" \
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
            "-0.133425, -0.274921, -0.468917, -0.748226", \
            "-0.322847, -0.443343, -0.623339, -0.889648", \
            "-0.540394, -0.67489, -0.881386, -1.16769", \
            "-0.841378, -0.990874, -1.23487, -1.57317" \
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
            "0.248076, 0.350938, 0.547238, 0.827601", \
            "0.438854, 0.529716, 0.712516, 0.976879", \
            "0.687757, 0.763369, 0.953419, 1.23128", \
            "1.02853, 1.09365, 1.30121, 1.61657" \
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
            "-0.149363, -0.296484, -0.50048, -0.789789", \
            "-0.33191, -0.464031, -0.656277, -0.934086", \
            "-0.545082, -0.682953, -0.893449, -1.1875", \
            "-0.843566, -0.992687, -1.23693, -1.57623" \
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
            "0.258389, 0.364376, 0.569426, 0.859164", \
            "0.433542, 0.529779, 0.722079, 0.998068", \
            "0.65307, 0.735557, 0.932857, 1.21859", \
            "0.956965, 1.02746, 1.24001, 1.55874" \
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
            "-0.160612, -0.312108, -0.524854, -0.823538", \
            "-0.327534, -0.46853, -0.671026, -0.95896", \
            "-0.516956, -0.658452, -0.875448, -1.17738", \
            "-0.78044, -0.930936, -1.17793, -1.51911" \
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
            "0.179314, 0.305975, 0.500136, 0.769297", \
            "0.382429, 0.48309, 0.659251, 0.911412", \
            "0.616481, 0.701142, 0.889303, 1.16146", \
            "0.922721, 0.99538, 1.20304, 1.5162" \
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
            "-0.102292, -0.259764, -0.454736, -0.731271", \
            "-0.285438, -0.42041, -0.602382, -0.865917", \
            "-0.475147, -0.622119, -0.831091, -1.11963", \
            "-0.731419, -0.892891, -1.13786, -1.4754" \
          );
        }
      }
    }
    pin (B2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00113865;
      rise_capacitance : 0.00136282;
      fall_capacitance : 0.000914471;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.189627, 0.320663, 0.524199, 0.80461", \
            "0.382117, 0.493153, 0.680939, 0.9466", \
            "0.606169, 0.701205, 0.897241, 1.17765", \
            "0.904284, 0.986568, 1.2006, 1.51751" \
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
            "-0.112605, -0.277577, -0.483174, -0.769709", \
            "-0.290126, -0.436348, -0.631195, -0.90698", \
            "-0.47796, -0.628682, -0.843029, -1.13782", \
            "-0.732982, -0.893704, -1.1403, -1.47884" \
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
            "0.267038, 0.420577, 0.507983, 0.647888, 0.878896, 1.26208, 1.89955", \
            "0.298859, 0.452276, 0.539713, 0.679702, 0.910919, 1.29419, 1.93168", \
            "0.327059, 0.48036, 0.567802, 0.707824, 0.939087, 1.32239, 1.9599", \
            "0.379163, 0.532297, 0.6198, 0.7599, 0.991234, 1.37459, 2.01214", \
            "0.47212, 0.629211, 0.717123, 0.857517, 1.08907, 1.47261, 2.11028", \
            "0.626209, 0.7968, 0.888015, 1.03129, 1.26465, 1.64929, 2.28774", \
            "0.898263, 1.09312, 1.1904, 1.33938, 1.57911, 1.97051, 2.61408" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0670016, 0.217123, 0.323417, 0.502682, 0.806212, 1.31427, 2.16197", \
            "0.0670026, 0.217129, 0.323437, 0.502676, 0.80623, 1.31427, 2.16196", \
            "0.0670406, 0.217148, 0.323445, 0.502687, 0.806229, 1.31426, 2.16197", \
            "0.0671722, 0.217222, 0.323466, 0.502699, 0.806226, 1.31427, 2.16197", \
            "0.0723812, 0.219107, 0.324292, 0.50293, 0.806275, 1.31426, 2.16196", \
            "0.0836494, 0.229014, 0.332321, 0.508212, 0.808803, 1.31469, 2.16197", \
            "0.101626, 0.245562, 0.345901, 0.519041, 0.817899, 1.322, 2.16564" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102048, 0.208626, 0.27707, 0.389066, 0.575478, 0.885604, 1.40193", \
            "0.137061, 0.243471, 0.311995, 0.42412, 0.610798, 0.921057, 1.43741", \
            "0.171751, 0.27783, 0.346378, 0.45854, 0.64526, 0.955565, 1.47195", \
            "0.229189, 0.336289, 0.404738, 0.51689, 0.703644, 1.01398, 1.53041", \
            "0.309068, 0.420466, 0.489023, 0.601084, 0.787607, 1.09784, 1.61426", \
            "0.411491, 0.532435, 0.601034, 0.713093, 0.899758, 1.20984, 1.72595", \
            "0.531821, 0.67206, 0.741686, 0.853754, 1.04034, 1.35051, 1.86676" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0380179, 0.165, 0.254898, 0.403835, 0.653435, 1.06965, 1.7636", \
            "0.0378584, 0.164872, 0.2548, 0.403776, 0.653391, 1.06963, 1.76359", \
            "0.0379881, 0.164617, 0.254611, 0.403652, 0.65333, 1.06959, 1.76356", \
            "0.0431821, 0.164918, 0.254483, 0.4035, 0.653223, 1.06954, 1.76354", \
            "0.054235, 0.168435, 0.256472, 0.404467, 0.653574, 1.06959, 1.76356", \
            "0.0734122, 0.176374, 0.261576, 0.407904, 0.655943, 1.07105, 1.76416", \
            "0.101993, 0.194263, 0.273134, 0.415107, 0.661175, 1.07531, 1.76706" \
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
            "0.22386, 0.377283, 0.464701, 0.604701, 0.835926, 1.21912, 1.85638", \
            "0.250706, 0.40396, 0.491419, 0.631475, 0.862774, 1.24611, 1.88359", \
            "0.280627, 0.433545, 0.521059, 0.661205, 0.892597, 1.27603, 1.91358", \
            "0.345998, 0.498635, 0.586227, 0.726513, 0.958067, 1.34165, 1.97934", \
            "0.470921, 0.628366, 0.716357, 0.856941, 1.08878, 1.47262, 2.11054", \
            "0.676174, 0.85059, 0.942057, 1.0859, 1.31949, 1.70452, 2.34333", \
            "1.0161, 1.22612, 1.32516, 1.4758, 1.71728, 2.11048, 2.75469" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0669982, 0.217114, 0.32342, 0.502672, 0.80621, 1.31426, 2.16196", \
            "0.0669886, 0.217139, 0.32343, 0.502673, 0.806215, 1.31427, 2.16196", \
            "0.067004, 0.217188, 0.323453, 0.502681, 0.806211, 1.31426, 2.16197", \
            "0.0674381, 0.217352, 0.323531, 0.502704, 0.806218, 1.31427, 2.16197", \
            "0.075858, 0.219809, 0.324601, 0.503026, 0.806272, 1.31427, 2.16197", \
            "0.0940911, 0.229462, 0.332255, 0.507972, 0.808592, 1.31448, 2.16197", \
            "0.119131, 0.246941, 0.344198, 0.516654, 0.816459, 1.32102, 2.16496" \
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
            "0.23995, 0.393284, 0.480709, 0.620725, 0.851969, 1.23517, 1.87244", \
            "0.26838, 0.421647, 0.509081, 0.649122, 0.880422, 1.26378, 1.90127", \
            "0.296999, 0.450072, 0.537544, 0.677633, 0.90898, 1.29239, 1.92994", \
            "0.357642, 0.510509, 0.59808, 0.738293, 0.969763, 1.35328, 1.99093", \
            "0.474307, 0.631546, 0.719526, 0.860072, 1.09183, 1.47558, 2.11342", \
            "0.671598, 0.843748, 0.93479, 1.07806, 1.31136, 1.69616, 2.33478", \
            "1.00373, 1.20567, 1.30312, 1.45214, 1.69198, 2.08356, 2.7269" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0670022, 0.217123, 0.323423, 0.502673, 0.806215, 1.31426, 2.16197", \
            "0.0669926, 0.217136, 0.32343, 0.502672, 0.806211, 1.31426, 2.16196", \
            "0.067011, 0.217168, 0.323443, 0.50268, 0.806213, 1.31426, 2.16197", \
            "0.0673652, 0.217304, 0.323499, 0.502696, 0.806216, 1.31426, 2.16197", \
            "0.074236, 0.219443, 0.324426, 0.502973, 0.806261, 1.31427, 2.16197", \
            "0.0892543, 0.228898, 0.331737, 0.50751, 0.808293, 1.31446, 2.16197", \
            "0.111618, 0.245589, 0.343889, 0.516558, 0.815978, 1.32054, 2.16469" \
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
            "0.250785, 0.404125, 0.491552, 0.631567, 0.86282, 1.24603, 1.8833", \
            "0.280482, 0.433782, 0.52121, 0.661242, 0.892535, 1.27589, 1.9134", \
            "0.307189, 0.460368, 0.547815, 0.687872, 0.919191, 1.30258, 1.94013", \
            "0.360963, 0.514003, 0.601541, 0.741692, 0.973093, 1.35655, 1.99417", \
            "0.46344, 0.620847, 0.70884, 0.84934, 1.08102, 1.46469, 2.10247", \
            "0.637504, 0.809369, 0.900503, 1.0437, 1.27709, 1.66186, 2.30043", \
            "0.932812, 1.13254, 1.23004, 1.37909, 1.61886, 2.01026, 2.65386" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0669911, 0.217123, 0.323423, 0.502674, 0.806213, 1.31426, 2.16197", \
            "0.066987, 0.217134, 0.323428, 0.502673, 0.806215, 1.31426, 2.16196", \
            "0.0670085, 0.217155, 0.323433, 0.502675, 0.806212, 1.31427, 2.16197", \
            "0.0672944, 0.217254, 0.32348, 0.502693, 0.806219, 1.31427, 2.16197", \
            "0.0734161, 0.219393, 0.324433, 0.502972, 0.806261, 1.31426, 2.16197", \
            "0.0867093, 0.229106, 0.331957, 0.507697, 0.808402, 1.31457, 2.16197", \
            "0.107934, 0.246236, 0.345251, 0.517733, 0.816529, 1.3209, 2.16495" \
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
            "0.176923, 0.313909, 0.39674, 0.531491, 0.755604, 1.12805, 1.74813", \
            "0.206404, 0.343181, 0.426083, 0.560914, 0.785121, 1.15773, 1.77804", \
            "0.238362, 0.37488, 0.457866, 0.592804, 0.817115, 1.18982, 1.81022", \
            "0.304914, 0.441582, 0.524655, 0.659727, 0.884184, 1.25703, 1.87754", \
            "0.419832, 0.563085, 0.646581, 0.781872, 1.00654, 1.3796, 2.0003", \
            "0.602312, 0.762482, 0.848887, 0.987027, 1.21386, 1.58809, 2.20968", \
            "0.897821, 1.09339, 1.18655, 1.33061, 1.564, 1.9458, 2.57332" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0550485, 0.204102, 0.311355, 0.49109, 0.79375, 1.29899, 2.14141", \
            "0.0550604, 0.204124, 0.311363, 0.491094, 0.793751, 1.29899, 2.14141", \
            "0.0551496, 0.204165, 0.311375, 0.491096, 0.793748, 1.29899, 2.14141", \
            "0.0569075, 0.204417, 0.311468, 0.491115, 0.793754, 1.29899, 2.14141", \
            "0.0677838, 0.208005, 0.313252, 0.49154, 0.793784, 1.29899, 2.14141", \
            "0.0869699, 0.217107, 0.320089, 0.496575, 0.796658, 1.29973, 2.14141", \
            "0.112645, 0.23515, 0.331876, 0.504395, 0.803663, 1.30636, 2.14531" \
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
            "0.187268, 0.324004, 0.406746, 0.54142, 0.765479, 1.13789, 1.75792", \
            "0.217863, 0.354551, 0.437337, 0.572053, 0.796166, 1.16872, 1.789", \
            "0.24794, 0.384499, 0.467371, 0.602169, 0.826347, 1.19895, 1.81929", \
            "0.309245, 0.446015, 0.529024, 0.663973, 0.88828, 1.26099, 1.8814", \
            "0.417607, 0.560233, 0.643693, 0.778924, 1.00349, 1.3764, 1.99697", \
            "0.593867, 0.750793, 0.836804, 0.974377, 1.20075, 1.57474, 2.19611", \
            "0.882899, 1.06867, 1.16023, 1.30274, 1.53459, 1.91485, 2.54138" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0550566, 0.204121, 0.311365, 0.491094, 0.79375, 1.29899, 2.14141", \
            "0.0550458, 0.204131, 0.311365, 0.491095, 0.793751, 1.29899, 2.14141", \
            "0.0551254, 0.204161, 0.311375, 0.491097, 0.793748, 1.29899, 2.14141", \
            "0.0564933, 0.204348, 0.311446, 0.491111, 0.793752, 1.29899, 2.14141", \
            "0.0649643, 0.20742, 0.31294, 0.491466, 0.793784, 1.29899, 2.14141", \
            "0.0806285, 0.216137, 0.319348, 0.495893, 0.796145, 1.2996, 2.1414", \
            "0.103782, 0.232654, 0.331052, 0.504084, 0.80304, 1.30568, 2.14485" \
          );
        }
      }
    }
  }
}
