# A small ring for the ring-check gates (tests/test_gates.py): one side cell with a
# VDD and a VSS strap on met3 (placed on all four sides they make one loop each),
# a signal pad with its PAD pin on met5 and a bond pad (a COVER cell) over it.
VERSION 5.8 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO SIDE
  CLASS PAD ;
  SIZE 100 BY 10 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 2 2 98 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 6 6 94 8 ;
    END
  END VSS
END SIDE

MACRO SIG
  CLASS PAD INOUT ;
  SIZE 10 BY 10 ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 2 2 8 8 ;
    END
  END PAD
END SIG

MACRO BP
  CLASS COVER ;
  SIZE 6 BY 6 ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 0 0 6 6 ;
    END
  END PAD
END BP

END LIBRARY
