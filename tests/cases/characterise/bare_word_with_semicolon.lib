/* An inverter whose cell group holds a bare word, dont_touch, ended by a semicolon but with no value. */
library (mini) {
  time_unit : "1ns" ;
  cell (INV_1) {
    area : 7.5 ;
    dont_touch ;
    pin (A) { direction : input ; capacitance : 0.003 ; }
    pin (Y) { direction : output ; function : "!A" ; }
  }
}
