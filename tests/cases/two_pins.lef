VERSION 5.7 ;
MACRO two_pins
  CLASS BLOCK ;
  ORIGIN 10.000 5.000 ;
  SIZE 20.000 BY 30.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT -10.000 -5.000 -8.000 -3.000 ;
    END
  END a
  PIN b
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 8.000 23.000 10.000 25.000 ;
      LAYER met4 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END b
END two_pins
END LIBRARY
