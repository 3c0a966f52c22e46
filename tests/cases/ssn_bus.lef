# a made-up pad macro for umbrellapad.ssn.lef_bands: one band spans the cell
# (met4, two overlapping shapes at each edge), one stops short of the right edge
MACRO toy_pad
  CLASS PAD ;
  SIZE 80.000 BY 100.000 ;
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.000 1.000 30.000 ;
        RECT 0.000 20.000 2.000 35.000 ;
    END
    PORT
      LAYER met4 ;
        RECT 70.000 10.000 80.000 35.000 ;
    END
    PORT
      LAYER met5 ;
        RECT 0.000 50.000 5.000 60.000 ;
    END
  END VDDIO
END toy_pad
