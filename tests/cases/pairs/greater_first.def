# Two pairs, the first 0.7 um apart and the second 0.4 um apart.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN greater_first ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 28000 ) ;

COMPONENTS 4 ;
- d0 pair_driver + PLACED ( 0 0 ) N ;
- l0 pair_load + PLACED ( 10000 0 ) N ;
- d1 pair_driver + PLACED ( 0 20000 ) N ;
- l1 pair_load + PLACED ( 10000 20000 ) N ;
END COMPONENTS

NETS 4 ;
- x0 ( d0 X ) ( l0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 2000 ) V12 ( * 6000 ) V12 ( 10500 * ) V12 ( * 2000 ) V12 ;
- x0_n ( d0 X_N ) ( l0 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 2000 ) V12 ( * 5500 ) V12 ( 11500 * ) V12 ( * 1700 ) V12 ;
- x1 ( d1 X ) ( l1 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 22000 ) V12 ( * 26000 ) V12 ( 10500 * ) V12 ( * 22000 ) V12 ;
- x1_n ( d1 X_N ) ( l1 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 22000 ) V12 ( * 25500 ) V12 ( 11500 * ) V12 ( * 21400 ) V12 ;
END NETS

END DESIGN
