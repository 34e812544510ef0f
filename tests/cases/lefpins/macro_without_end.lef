VERSION 5.7 ;
MACRO sr_ring_stage_1
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.040 0.835 2.200 ;
    END
  END A
END LIBRARY
