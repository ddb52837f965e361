# The true wire has no via where its Metal2 rise meets its Metal1 run, so the wiring does not join the driver to the load.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wiring_gap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 8000 ) ;

COMPONENTS 2 ;
- d0 pair_driver + PLACED ( 0 0 ) N ;
- l0 pair_load + PLACED ( 10000 0 ) N ;
END COMPONENTS

NETS 2 ;
- x ( d0 X ) ( l0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 2000 ) V12 ( * 6000 )
    NEW Metal1 ( 500 6000 ) ( 10500 * ) V12 ( * 2000 ) V12 ;
- x_n ( d0 X_N ) ( l0 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 2000 ) V12 ( * 5500 ) V12 ( 11500 * ) V12 ( * 2000 ) V12 ;
END NETS

END DESIGN
