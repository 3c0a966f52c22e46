# umb_io_vdd: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_IO (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_vdd
  CLASS PAD POWER ;
  FOREIGN umb_io_vdd 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 78.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_IO ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.500 60.000 14.500 ;
      LAYER met5 ;
        RECT 2.000 18.700 58.000 76.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 60.000 2.200 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 60.000 78.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 60.000 78.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 14.325 1.500 ;
      RECT 0.200 13.200 14.325 14.000 ;
      POLYGON 17.275 5.830 15.465 5.830 15.465 14.000 14.465 14.000 14.465 5.830 12.655 5.830 12.655 5.570 17.275 5.570 ;
      RECT 15.605 0.700 19.800 1.500 ;
      RECT 15.605 13.200 19.800 14.000 ;
      RECT 20.200 0.700 27.720 1.500 ;
      RECT 20.200 13.200 27.720 14.000 ;
      POLYGON 32.000 15.500 58.000 15.500 58.000 17.100 2.000 17.100 2.000 15.500 28.000 15.500 28.000 12.500 32.000 12.500 ;
      RECT 32.280 0.700 39.800 1.500 ;
      RECT 32.280 13.200 39.800 14.000 ;
      RECT 40.200 0.700 59.800 1.500 ;
      RECT 40.200 13.200 59.800 14.000 ;
    LAYER met3 ;
      RECT 2.000 15.500 58.000 18.700 ;
    LAYER met4 ;
      RECT 2.000 17.100 58.000 20.500 ;
  END
END umb_io_vdd

END LIBRARY
