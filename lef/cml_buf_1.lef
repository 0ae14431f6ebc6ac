VERSION 5.8 ;

MACRO cml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_1 0 0 ;
  SIZE 21.12 BY 22.68 ;
  SYMMETRY X Y ;
  SITE cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 7.55 2.26 12.45 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.66 7.55 11.86 12.45 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.82 11.18 10.82 14.87 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.58 11.18 4.58 14.87 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.21 21.12 2.41 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 21.12 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 21.12 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 21.12 1 ;
      LAYER Metal2 ;
        RECT 0 -1 21.12 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.01 8.9 4.805 9.14 ;
      RECT 2.6 14.16 5.56 14.88 ;
      RECT 2.6 21.17 5.56 21.68 ;
      RECT 2.905 11.17 4.755 11.89 ;
      RECT 3.48 9.375 4.18 10.93 ;
      RECT 5.85 2.19 8.415 2.43 ;
      POLYGON 5.85 4.46 5.85 4.7 6.41 4.7 6.41 5.18 8.365 5.18 8.365 4.46 ;
      RECT 7.09 2.665 7.79 4.22 ;
      RECT 8.84 14.16 11.8 14.88 ;
      RECT 8.84 21.17 11.8 21.68 ;
      RECT 9.155 8.9 11.91 9.14 ;
      RECT 9.205 11.17 11.055 11.89 ;
      RECT 9.29 4.46 14.665 5.96 ;
      RECT 9.78 9.375 10.48 10.93 ;
      RECT 12.765 2.19 15.8 2.43 ;
      RECT 13.39 2.665 14.09 4.22 ;
      RECT 17.69 1 20.65 1.57 ;
      RECT 17.69 8.99 20.65 9.71 ;
    LAYER Metal2 ;
      POLYGON 6.46 4.47 6.46 9.65 4.755 9.65 4.755 9.375 2.905 9.375 2.905 10.93 4.755 10.93 4.755 10.65 6.46 10.65 6.46 10.7 7.46 10.7 7.46 10.65 9.205 10.65 9.205 10.93 11.055 10.93 11.055 9.375 9.205 9.375 9.205 9.65 7.46 9.65 7.46 4.47 ;
      RECT 5.9 2.165 6.1 4.725 ;
      POLYGON 6.515 2.665 6.515 4.22 8.365 4.22 8.365 3.94 9.34 3.94 9.34 5.765 10.34 5.765 10.34 2.895 9.34 2.895 9.34 2.94 8.365 2.94 8.365 2.665 ;
      POLYGON 12.815 2.665 12.815 4.22 14.665 4.22 14.665 3.94 18.46 3.94 18.46 9.7 19.46 9.7 19.46 2.895 18.46 2.895 18.46 2.94 14.665 2.94 14.665 2.665 ;
      RECT 15.4 2.11 15.8 2.51 ;
  END
END cml_buf_1
