# One pair whose true wire is 18 um and whose complement wire is 16.999 um, one DEF unit past 1.0 um apart.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN bound_past ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 8000 ) ;

COMPONENTS 2 ;
- d0 pair_driver + PLACED ( 0 0 ) N ;
- l0 pair_load + PLACED ( 10000 0 ) N ;
END COMPONENTS

NETS 2 ;
- x ( d0 X ) ( l0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 2000 ) V12 ( * 6000 ) V12 ( 10500 * ) V12 ( * 2000 ) V12 ;
- x_n ( d0 X_N ) ( l0 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 2000 ) V12 ( * 5500 ) V12 ( 11500 * ) V12 ( * 2001 ) V12 ;
END NETS

END DESIGN
