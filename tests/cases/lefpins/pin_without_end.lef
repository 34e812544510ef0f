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
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.085 2.040 1.345 2.200 ;
    END
  END EN
END sr_ring_stage_1
END LIBRARY
