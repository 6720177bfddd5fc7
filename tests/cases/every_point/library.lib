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
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.004, 0.016") ;
          values ( "0.010, 0.020, 0.050", \
            "0.016, 0.028, 0.060", \
            "0.040, 0.052, 0.090" ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.004, 0.016") ;
          values ( "0.012, 0.030, 0.080", \
            "0.020, 0.036, 0.086", \
            "0.044, 0.058, 0.110" ) ;
        }
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.004, 0.016") ;
          values ( "0.011, 0.024, 0.061", \
            "0.018, 0.031, 0.070", \
            "0.043, 0.057, 0.101" ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.002, 0.016") ;
          values ( "0.014, 0.022, 0.090", \
            "0.021, 0.029, 0.096", \
            "0.047, 0.055, 0.121" ) ;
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
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.004, 0.016") ;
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
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.004, 0.016") ;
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
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.004, 0.016") ;
          values ( "0.301, 0.302, 0.303", \
            "0.304, 0.305, 0.306", \
            "0.307, 0.308, 0.309" ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.4, 1.6") ;
          index_2 ("0.001, 0.004, 0.016") ;
          values ( "0.401, 0.402, 0.403", \
            "0.404, 0.405, 0.406", \
            "0.407, 0.408, 0.409" ) ;
        }
      }
    }
  }
}
