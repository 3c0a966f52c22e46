# umb_sres: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_SLICE (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_sres
  CLASS PAD INOUT ;
  FOREIGN umb_sres 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.295 14.600 4.295 15.000 ;
    END
  END PAD
  PIN PADI
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.900 0.000 13.300 0.400 ;
    END
  END PADI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.500 20.000 14.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 20.000 2.200 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 3.155 1.500 ;
      RECT 0.200 13.200 3.155 14.000 ;
      RECT 3.295 9.290 4.295 14.600 ;
      RECT 4.435 0.700 12.760 1.500 ;
      RECT 4.435 13.200 12.760 14.000 ;
      POLYGON 13.300 5.570 16.365 5.570 16.365 5.830 9.840 5.830 9.840 5.570 12.900 5.570 12.900 0.400 13.300 0.400 ;
      RECT 13.440 0.700 19.800 1.500 ;
      RECT 13.440 13.200 19.800 14.000 ;
  END
END umb_sres

END LIBRARY
