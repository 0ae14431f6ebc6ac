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
        RECT 12.02 11.19 13.42 14.87 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.86 11.19 5.26 14.87 ;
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
      POLYGON 2.905 11.18 2.905 11.62 3.81 11.62 3.81 11.9 5.31 11.9 5.31 11.62 6.605 11.62 6.605 11.18 ;
      RECT 3.48 9.375 4.18 10.93 ;
      POLYGON 3.81 14.16 3.81 14.58 3.58 14.58 3.58 14.88 5.54 14.88 5.54 14.58 5.31 14.58 5.31 14.16 ;
      RECT 3.58 17.81 5.54 21.68 ;
      RECT 5.33 9.375 6.03 10.93 ;
      RECT 6.33 2.19 10.975 2.43 ;
      POLYGON 6.33 4.47 6.33 4.91 8.13 4.91 8.13 5.19 9.63 5.19 9.63 4.91 10.925 4.91 10.925 4.47 ;
      RECT 7.8 2.665 8.5 4.22 ;
      RECT 9.65 2.665 10.35 4.22 ;
      RECT 11.005 8.9 15.75 9.14 ;
      POLYGON 11.055 11.18 11.055 11.62 11.97 11.62 11.97 11.9 13.47 11.9 13.47 11.62 14.755 11.62 14.755 11.18 ;
      RECT 11.63 9.375 12.33 10.93 ;
      POLYGON 11.97 14.16 11.97 14.58 11.74 14.58 11.74 14.88 13.7 14.88 13.7 14.58 13.47 14.58 13.47 14.16 ;
      RECT 11.74 17.81 13.7 21.68 ;
      POLYGON 13.41 4.19 13.41 4.91 19.075 4.91 19.075 4.47 14.91 4.47 14.91 4.19 ;
      RECT 13.48 9.375 14.18 10.93 ;
      RECT 15.325 2.19 20.12 2.43 ;
      RECT 15.95 2.665 16.65 4.22 ;
      RECT 17.8 2.665 18.5 4.22 ;
      POLYGON 22.05 3.88 22.05 4.6 23.55 4.6 23.55 4.18 24.02 4.18 24.02 3.88 ;
      RECT 22.06 1 24.02 1.57 ;
    LAYER Metal2 ;
      POLYGON 8.18 4.48 8.18 9.45 6.605 9.45 6.605 9.375 2.905 9.375 2.905 10.93 6.605 10.93 6.605 10.85 8.18 10.85 8.18 10.9 9.58 10.9 9.58 10.85 11.055 10.85 11.055 10.93 14.755 10.93 14.755 9.375 11.055 9.375 11.055 9.45 9.58 9.45 9.58 4.48 ;
      RECT 6.38 2.165 6.58 4.835 ;
      POLYGON 7.225 2.665 7.225 4.22 10.925 4.22 10.925 4.14 13.46 4.14 13.46 4.9 14.86 4.9 14.86 2.695 13.46 2.695 13.46 2.745 10.925 2.745 10.925 2.665 ;
      POLYGON 15.375 2.665 15.375 4.22 19.075 4.22 19.075 4.14 22.1 4.14 22.1 4.59 23.5 4.59 23.5 2.695 22.1 2.695 22.1 2.745 19.075 2.745 19.075 2.665 ;
      RECT 19.72 2.11 20.12 2.51 ;
  END
END cml_buf_1
