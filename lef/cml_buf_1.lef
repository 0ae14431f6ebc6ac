VERSION 5.8 ;

MACRO cml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_1 0 0 ;
  SIZE 24.48 BY 22.68 ;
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
        RECT 15.5 7.55 15.7 12.45 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.22 11.255 13.22 14.875 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.06 11.255 5.06 14.875 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.21 24.48 2.41 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 24.48 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 24.48 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 24.48 1 ;
      LAYER Metal2 ;
        RECT 0 -1 24.48 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.01 8.9 6.655 9.14 ;
      RECT 2.905 11.18 6.605 11.62 ;
      RECT 3.48 9.375 4.18 10.93 ;
      RECT 3.58 14.58 5.54 14.88 ;
      RECT 3.58 17.74 5.54 21.68 ;
      RECT 5.33 9.375 6.03 10.93 ;
      RECT 6.33 2.19 10.975 2.43 ;
      RECT 6.33 4.47 10.925 4.91 ;
      RECT 7.8 2.665 8.5 4.22 ;
      RECT 9.65 2.665 10.35 4.22 ;
      RECT 11.005 8.9 15.75 9.14 ;
      RECT 11.055 11.18 14.755 11.62 ;
      RECT 11.63 9.375 12.33 10.93 ;
      RECT 11.74 14.58 13.7 14.88 ;
      RECT 11.74 17.74 13.7 21.68 ;
      RECT 13.48 9.375 14.18 10.93 ;
      RECT 13.61 4.47 19.075 4.91 ;
      RECT 15.325 2.19 20.12 2.43 ;
      RECT 15.95 2.665 16.65 4.22 ;
      RECT 17.8 2.665 18.5 4.22 ;
      RECT 22.06 1 24.02 1.57 ;
      RECT 22.06 3.83 24.02 4.13 ;
    LAYER Metal2 ;
      POLYGON 8.38 4.545 8.38 9.65 6.605 9.65 6.605 9.375 2.905 9.375 2.905 10.93 6.605 10.93 6.605 10.65 8.38 10.65 8.38 10.7 9.38 10.7 9.38 10.65 11.055 10.65 11.055 10.93 14.755 10.93 14.755 9.375 11.055 9.375 11.055 9.65 9.38 9.65 9.38 4.545 ;
      RECT 6.38 2.165 6.58 4.835 ;
      POLYGON 7.225 2.665 7.225 4.22 10.925 4.22 10.925 3.94 13.66 3.94 13.66 4.835 14.66 4.835 14.66 2.895 13.66 2.895 13.66 2.94 10.925 2.94 10.925 2.665 ;
      POLYGON 15.375 2.665 15.375 4.22 19.075 4.22 19.075 3.84 22.4 3.84 22.4 4.125 23.2 4.125 23.2 2.995 22.4 2.995 22.4 3.045 19.075 3.045 19.075 2.665 ;
      RECT 19.72 2.11 20.12 2.51 ;
  END
END cml_buf_1
