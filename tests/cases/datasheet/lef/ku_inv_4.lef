# Test case of tests/test_datasheet.py: the size and pins of an inverter of eight grid steps, with one port shape each.
VERSION 5.7 ;
MACRO ku_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.44 BY 5.78 ;
  SITE ku_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 2.1 0.545 3.07 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.895 2.1 3.125 3.07 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0 5.3 3.44 5.78 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0 0 3.44 0.48 ;
    END
  END VGND
END ku_inv_4
END LIBRARY
