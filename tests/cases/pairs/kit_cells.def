# A flip-flop of the kit drives the operand pair A and A_N of wp_gpn_1 over Metal1 and Metal2 with the kit's vias.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN kit_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 8000 ) ;

COMPONENTS 2 ;
- f0 sg13g2_dfrbp_1 + PLACED ( 0 0 ) N ;
- g0 wp_gpn_1 + PLACED ( 20000 0 ) N ;
END COMPONENTS

NETS 2 ;
- a ( f0 Q ) ( g0 A ) + USE SIGNAL
  + ROUTED Metal1 ( 13450 2500 ) Via1_XX ( * 4500 ) Via1_XX ( 22960 * ) Via1_XX ( * 1900 ) Via1_XX ;
- a_n ( f0 Q_N ) ( g0 A_N ) + USE SIGNAL
  + ROUTED Metal1 ( 11530 2000 ) Via1_XX ( * 4000 ) Via1_XX ( 27440 * ) Via1_XX ( * 2310 ) Via1_XX ;
END NETS

END DESIGN
