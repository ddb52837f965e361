# One pair whose load is flipped (FN) and a branch of the true wire to a flipped (FS) load of one rail.
# The true wire joins its Metal1 run at T junctions, and the branch uses the two vias of the VIAS section.
# The complement wire begins with a segment of no length.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN worked ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 14000 ) ;
TRACKS X 240 DO 29 STEP 480 LAYER Metal2 ;

VIAS 2 ;
- via12_shapes + RECT Metal1 ( -145 -105 ) ( 145 105 ) + RECT Via1 ( -95 -95 ) ( 95 95 )
  + RECT Metal2 ( -100 -145 ) ( 100 145 ) ;
- via12_rule + VIARULE via1Array + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2 + CUTSPACING 220 220
  + ENCLOSURE 50 5 5 50 ;
END VIAS

COMPONENTS 3 ;
- d0 pair_driver + SOURCE NETLIST + PLACED ( 0 0 ) N ;
- l0 pair_load + FIXED ( 10000 0 ) FN ;
- s0 single_load + PLACED ( 5000 8000 ) FS ;
END COMPONENTS

PINS 1 ;
- a_in + NET a_in + DIRECTION INPUT + USE SIGNAL
  + PORT + LAYER Metal2 ( -100 -100 ) ( 100 100 ) + PLACED ( 1000 0 ) N ;
END PINS

SPECIALNETS 1 ;
- VDD ( * VDD ) + USE POWER
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 4000 ) ( 14000 4000 ) ;
END SPECIALNETS

NETS 3 ;
- a_in ( PIN a_in ) ( d0 A ) + USE SIGNAL ;
- x ( d0 X ) ( l0 A ) ( s0 A ) + USE SIGNAL
  + ROUTED Metal2 ( 500 2000 ) ( * 6000 ) V12
    NEW Metal1 ( 0 6000 ) ( 11500 * 0 ) V12 ( * 2000 ) V12
    NEW Metal1 ( 500 2000 ) V12
    NEW Metal1 ( 5500 6000 ) via12_shapes ( * 9000 ) via12_rule ;
- x_n ( d0 X_N ) ( l0 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 1500 2000 ) ( 1500 2000 ) V12 ( * 5000 ) V12 ( 10500 * ) V12 ( * 2000 ) V12 RECT ( -145 -105 145 105 ) ;
END NETS

END DESIGN
