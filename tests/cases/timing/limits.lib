/* One inverter with the limits of our INV_1, for the limits report tests. */
library (limits) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (t2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 10, 100") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  cell (INV_1) {
    area : 7.5 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003 ;
      max_transition : 100 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.05 ;
      max_transition : 100 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (t2) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ; }
        rise_transition (t2) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ; }
        cell_fall (t2) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ; }
        fall_transition (t2) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ; }
      }
    }
  }
}
