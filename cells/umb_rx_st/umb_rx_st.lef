# umb_rx_st: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_SLICE (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_rx_st
  CLASS PAD INPUT ;
  FOREIGN umb_rx_st 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE ;
  PIN PAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.075 14.600 2.075 15.000 ;
    END
  END PAD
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.050 0.000 3.450 0.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 0.935 1.500 ;
      RECT 0.200 13.200 0.935 14.000 ;
      RECT 1.075 5.540 2.075 14.600 ;
      RECT 2.215 5.540 2.585 5.860 ;
      POLYGON 3.450 5.570 3.670 5.570 3.670 5.830 2.835 5.830 2.835 5.570 3.050 5.570 3.050 0.400 3.450 0.400 ;
      RECT 3.950 5.540 4.320 5.860 ;
      RECT 4.460 0.700 19.800 1.500 ;
      RECT 4.460 13.200 19.800 14.000 ;
    LAYER met3 ;
      RECT 2.235 5.535 4.300 5.865 ;
  END
END umb_rx_st

END LIBRARY
