VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN A
    PORT
      LAYER met3 ;
        RECT 4.800 0.000 5.200 0.500 ;
    END
  END A
  PIN B
    PORT
      LAYER met4 ;
        RECT 19.500 2.800 20.000 3.200 ;
    END
  END B
  PIN VDD
    PORT
      LAYER met4 ;
        RECT 0.000 8.000 20.000 10.000 ;
        RECT 0.000 0.000 2.000 10.000 ;
    END
  END VDD
  PIN C
    PORT
      LAYER met3 ;
        RECT 11.800 9.500 12.200 10.000 ;
    END
  END C
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 20.000 10.000 ;
  END
END block
END LIBRARY
