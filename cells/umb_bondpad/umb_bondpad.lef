# umb_bondpad: LEF view of the umbrellapad bond pad, written by umbrellapad/lef.py.
# Units um. The I/O cells carry it already; as a COVER BUMP cell it can also be
# placed on its own (place_bondpad) over a met2 landing of the same size.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_bondpad
  CLASS COVER BUMP ;
  FOREIGN umb_bondpad 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 56.000 BY 61.000 ;
  SYMMETRY X Y R90 ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 0.000 3.200 56.000 61.000 ;
    END
  END PAD
  OBS
    LAYER met2 ;
      RECT 0.000 0.000 56.000 1.600 ;
    LAYER met3 ;
      RECT 0.000 0.000 56.000 3.200 ;
    LAYER met4 ;
      RECT 0.000 1.600 56.000 5.000 ;
  END
END umb_bondpad

END LIBRARY
