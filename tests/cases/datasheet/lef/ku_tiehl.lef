# Test case of tests/test_datasheet.py: the size and pins of a tie cell of four grid steps, with one port shape each.
VERSION 5.7 ;
MACRO ku_tiehl
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.72 BY 5.78 ;
  SITE ku_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 3.1 0.545 4.07 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.175 1.1 1.405 2.07 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0 5.3 1.72 5.78 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0 0 1.72 0.48 ;
    END
  END VGND
END ku_tiehl
END LIBRARY
