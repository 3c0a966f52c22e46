VERSION 5.8 ;
DESIGN gates_ring ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 100000 ) ;
COMPONENTS 6 ;
- u_s SIDE + FIXED ( 0 0 ) N ;
- u_n SIDE + FIXED ( 0 90000 ) S ;
- u_w SIDE + FIXED ( 0 0 ) E ;
- u_e SIDE + FIXED ( 90000 0 ) W ;
- u_sig SIG + FIXED ( 47000 22000 ) N ;
- u_bp BP + COVER ( 47000 22000 ) N ;
END COMPONENTS
PINS 1 ;
- p_sig + NET sig + DIRECTION INOUT + USE SIGNAL + LAYER met5 ( -500 -500 ) ( 500 500 ) + PLACED ( 50000 25000 ) N ;
END PINS
NETS 1 ;
- sig ( u_sig PAD ) ( PIN p_sig ) ;
END NETS
END DESIGN
