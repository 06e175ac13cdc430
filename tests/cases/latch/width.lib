/* A one-latch library for the GATE pulse test's reader. */
library (width) {
  time_unit : "1ns" ;
  lu_table_template (width_3) {
    variable_1 : related_pin_transition ;
    index_1 ("2, 20, 200") ;
  }
  cell (DLRTP_DICE) {
    pin (GATE) {
      direction : input ;
      clock : true ;
      timing () {
        related_pin : "GATE" ;
        timing_type : min_pulse_width ;
        rise_constraint (width_3) { values ("50, 70, 180") ; }
      }
    }
  }
}
