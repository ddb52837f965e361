# Each rail of the pair drives a load of its own, so no load is shared and there is no row.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_shared_load ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 8000 ) ;

COMPONENTS 3 ;
- d0 pair_driver + PLACED ( 0 0 ) N ;
- s0 single_load + PLACED ( 10000 0 ) N ;
- s1 single_load + PLACED ( 11000 0 ) N ;
END COMPONENTS

NETS 2 ;
- x ( d0 X ) ( s0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 2000 ) V12 ( * 6000 ) V12 ( 10500 * ) V12 ( * 3000 ) V12 ;
- x_n ( d0 X_N ) ( s1 A ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 2000 ) V12 ( * 5500 ) V12 ( 11500 * ) V12 ( * 3000 ) V12 ;
END NETS

END DESIGN
