# The true wire rises on Metal2 past a Metal2 run that crosses it, and the crossing is its only joint.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN crossing ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 8000 ) ;

COMPONENTS 2 ;
- d0 pair_driver + PLACED ( 0 0 ) N ;
- l0 pair_load + PLACED ( 10000 0 ) N ;
END COMPONENTS

NETS 2 ;
- x ( d0 X ) ( l0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 2000 ) V12 ( * 7000 )
    NEW Metal2 ( 0 6000 ) ( 10500 * ) ( * 2000 ) V12 ;
- x_n ( d0 X_N ) ( l0 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 2000 ) V12 ( * 5500 ) V12 ( 11500 * ) V12 ( * 2000 ) V12 ;
END NETS

END DESIGN
