# The true wire reaches the pin of s0, a load of that wire alone, and leaves it from another point of the
# pin's metal on its way to l0, so that only the pin joins the two runs.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN through_pin ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 8000 ) ;

COMPONENTS 3 ;
- d0 pair_driver + PLACED ( 0 0 ) N ;
- s0 single_load + PLACED ( 5000 0 ) N ;
- l0 pair_load + PLACED ( 10000 0 ) N ;
END COMPONENTS

NETS 2 ;
- x ( d0 X ) ( s0 A ) ( l0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 500 3000 ) ( 5500 * )
    NEW Metal1 ( 5500 2600 ) ( 10500 * ) ;
- x_n ( d0 X_N ) ( l0 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 2000 ) V12 ( * 500 ) ( 11500 * ) ( * 2000 ) V12 ;
END NETS

END DESIGN
