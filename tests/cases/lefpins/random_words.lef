VERSION 5.7 ;
MACRO sr_ring_stage_1
  CLASS CORE ;
  the quick brown fox jumps over the lazy dog ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END sr_ring_stage_1
END LIBRARY
