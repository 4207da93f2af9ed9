VERSION 5.8 ;
MACRO OBSTACLE
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  OBS
    LAYER Metal2 ;
      RECT 0.5 0.5 1.0 2.0 ;
  END
END OBSTACLE
END LIBRARY
