# The complement net has its connections but no wiring.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN unrouted ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 8000 ) ;

COMPONENTS 2 ;
- d0 pair_driver + PLACED ( 0 0 ) N ;
- l0 pair_load + PLACED ( 10000 0 ) N ;
END COMPONENTS

NETS 2 ;
- x ( d0 X ) ( l0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 2000 ) V12 ( * 6000 ) V12 ( 10500 * ) V12 ( * 2000 ) V12 ;
- x_n ( d0 X_N ) ( l0 A_N ) + USE SIGNAL ;
END NETS

END DESIGN
