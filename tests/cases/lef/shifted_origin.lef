VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 1.000 2.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN A
    PORT
      LAYER met3 ;
        RECT 3.800 -2.000 4.200 -1.500 ;
    END
  END A
  PIN B
    PORT
      LAYER met4 ;
        RECT 18.500 0.800 19.000 1.200 ;
    END
  END B
  PIN VDD
    PORT
      LAYER met4 ;
        RECT -1.000 6.000 19.000 8.000 ;
        RECT -1.000 -2.000 1.000 8.000 ;
    END
  END VDD
  PIN C
    PORT
      LAYER met3 ;
        RECT 10.800 7.500 11.200 8.000 ;
    END
  END C
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 20.000 10.000 ;
  END
END block
END LIBRARY
