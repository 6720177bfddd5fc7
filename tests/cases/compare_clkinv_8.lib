/* Made-up values for the compare-lib tests; they are not characterised. */
library ("compare_case_tt_025C_1v80") {
  delay_model : "table_lookup" ;
  technology ("cmos") ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, "pf") ;
  input_threshold_pct_rise : 50.0 ;
  input_threshold_pct_fall : 50.0 ;
  output_threshold_pct_rise : 50.0 ;
  output_threshold_pct_fall : 50.0 ;
  slew_lower_threshold_pct_rise : 20.0 ;
  slew_upper_threshold_pct_rise : 80.0 ;
  slew_lower_threshold_pct_fall : 20.0 ;
  slew_upper_threshold_pct_fall : 80.0 ;
  slew_derate_from_library : 1.0 ;
  nom_process : 1.0 ;
  nom_temperature : 25.0 ;
  nom_voltage : 1.8 ;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0 ;
    temperature : 25.0 ;
    voltage : 1.8 ;
  }
  default_operating_conditions : "tt_025C_1v80" ;
  voltage_map (VGND, 0.0) ;
  voltage_map (VNB, 0.0) ;
  voltage_map (VPB, 1.8) ;
  voltage_map (VPWR, 1.8) ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  power_lut_template (energy_2x2) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_transition_time ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell ("sky130_fd_sc_hd__clkinv_8") {
    area : 16.0 ;
    cell_leakage_power : 0.02 ;
    leakage_power () {
      value : 0.001 ;
      when : "!A" ;
    }
    leakage_power () {
      value : 0.04 ;
      when : "A" ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : input ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      capacitance : 0.02 ;
      rise_capacitance : 0.021 ;
      fall_capacitance : 0.019 ;
    }
    pin ("Y") {
      direction : output ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      function : "(!A)" ;
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_2x2) {
          index_1 ("0.001, 0.05") ;
          index_2 ("0.02, 0.4") ;
          values ("0.06, 0.08", "0.07, 0.09") ;
        }
        fall_power (energy_2x2) {
          index_1 ("0.001, 0.05") ;
          index_2 ("0.02, 0.4") ;
          values ("-0.02, -0.01", "-0.1, -0.09") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4") ;
          index_2 ("0.001, 0.05") ;
          values ("0.02, 0.07", "0.09, 0.15") ;
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4") ;
          index_2 ("0.001, 0.05") ;
          values ("0.012, 0.06", "0.09, 0.11") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4") ;
          index_2 ("0.001, 0.05") ;
          values ("0.02, 0.07", "0.05, 0.12") ;
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4") ;
          index_2 ("0.001, 0.05") ;
          values ("0.011, 0.055", "0.08, 0.1") ;
        }
      }
    }
  }
}
