# Component u_2 is placed but names no master: cannot be read.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_no_master_placed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 46000 20400 ) ;
ROW ROW_0 unflipped_rows_12t 4600 4080 N DO 80 BY 1 STEP 460 0 ;
ROW ROW_1 unflipped_rows_12t 4600 8160 FS DO 80 BY 1 STEP 460 0 ;
ROW ROW_2 unflipped_rows_12t 4600 12240 N DO 80 BY 1 STEP 460 0 ;
COMPONENTS 14 ;
    - TAP_0_4600 TAP + FIXED ( 4600 4080 ) N ;
    - TAP_0_18400 TAP + FIXED ( 18400 4080 ) N ;
    - TAP_0_32200 TAP + FIXED ( 32200 4080 ) N ;
    - TAP_0_40940 TAP + FIXED ( 40940 4080 ) N ;
    - u_0 INV_1 + PLACED ( 5520 4080 ) N ;
    - TAP_1_4600 TAP + FIXED ( 4600 8160 ) FS ;
    - TAP_1_32200 TAP + FIXED ( 32200 8160 ) FS ;
    - TAP_1_40940 TAP + FIXED ( 40940 8160 ) FS ;
    - u_1 INV_1 + PLACED ( 5520 8160 ) FS ;
    - TAP_2_4600 TAP + FIXED ( 4600 12240 ) N ;
    - TAP_2_18400 TAP + FIXED ( 18400 12240 ) N ;
    - TAP_2_32200 TAP + FIXED ( 32200 12240 ) N ;
    - TAP_2_40940 TAP + FIXED ( 40940 12240 ) N ;
    - u_2 + PLACED ( 5520 12240 ) N ;
END COMPONENTS
END DESIGN
