# The routing layers of the kit's technology LEF with their directions alone, and a cut layer between.
VERSION 5.7 ;

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
END li1

LAYER mcon
  TYPE CUT ;
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
END met1

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
END met2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
END met3

LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
END met4

LAYER met5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
END met5

END LIBRARY
