library ("case_tt") {
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, "pf") ;
  input_threshold_pct_rise : 50.0 ;
  input_threshold_pct_fall : 50.0 ;
  output_threshold_pct_rise : 50.0 ;
  output_threshold_pct_fall : 50.0 ;
  slew_lower_threshold_pct_rise : 20.0 ;
  slew_upper_threshold_pct_rise : 80.0 ;
  slew_lower_threshold_pct_fall : 10.0 ;
  slew_upper_threshold_pct_fall : 90.0 ;
  slew_derate_from_library : 1.0 ;
  nom_voltage : 1.8 ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1.0, 2.0, 3.0") ;
    index_2 ("1.0, 2.0, 3.0") ;
  }
  lu_table_template (swapped_3x3) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("1.0, 2.0, 3.0") ;
    index_2 ("1.0, 2.0, 3.0") ;
  }
  cell ("case__inv") {
    pg_pin ("VGND") {
      pg_type : primary_ground ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
    }
    pin ("A") {
      direction : input ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("0.001, 0.004, 0.01") ;
          values ( "0.010, 0.020, 0.040", \
            "0.015, 0.027, 0.050", \
            "0.030, 0.045, 0.075" ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("0.001, 0.004, 0.01") ;
          values ( "0.012, 0.030, 0.060", \
            "0.020, 0.036, 0.066", \
            "0.044, 0.058, 0.090" ) ;
        }
        cell_rise (swapped_3x3) {
          index_1 ("0.001, 0.004, 0.01") ;
          index_2 ("0.1, 0.5, 1.5") ;
          values ( "0.011, 0.016, 0.031", \
            "0.021, 0.028, 0.046", \
            "0.041, 0.051, 0.076" ) ;
        }
      }
    }
  }
  cell ("case__mux") {
    pg_pin ("VGND") {
      pg_type : primary_ground ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
    }
    pin ("A0") {
      direction : input ;
    }
    pin ("A1") {
      direction : input ;
    }
    pin ("S") {
      direction : input ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A0&!S) | (!A1&S)" ;
      timing () {
        related_pin : "S" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "A0&!A1" ;
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("0.001, 0.004, 0.01") ;
          values ( "0.101, 0.102, 0.103", \
            "0.104, 0.105, 0.106", \
            "0.107, 0.108, 0.109" ) ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "!A0&A1" ;
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("0.001, 0.004, 0.01") ;
          values ( "0.201, 0.202, 0.203", \
            "0.204, 0.205, 0.206", \
            "0.207, 0.208, 0.209" ) ;
        }
      }
      timing () {
        related_pin : "A0" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5") ;
          index_2 ("0.001, 0.004, 0.01") ;
          values ( "0.301, 0.302, 0.303", \
            "0.304, 0.305, 0.306", \
            "0.307, 0.308, 0.309" ) ;
        }
      }
    }
  }
}
