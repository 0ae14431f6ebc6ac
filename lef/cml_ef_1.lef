VERSION 5.8 ;

MACRO cml_ef_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_ef_1 0 0 ;
  SIZE 22.56 BY 22.68 ;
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
        RECT 13.1 7.55 13.3 12.45 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.02 9.6 6.02 14.87 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.06 9.6 17.06 14.87 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.21 22.56 2.41 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 22.56 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 22.56 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 22.56 1 ;
      LAYER Metal2 ;
        RECT 0 -1 22.56 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.01 8.9 4.805 9.14 ;
      RECT 2.855 2.19 5.72 2.43 ;
      POLYGON 2.905 4.46 2.905 4.7 6.51 4.7 6.51 5.18 7.41 5.18 7.41 4.46 ;
      RECT 2.905 11.17 4.755 21.68 ;
      RECT 3.48 2.665 4.18 4.22 ;
      RECT 3.48 9.375 4.18 10.93 ;
      POLYGON 4.97 14.16 4.97 14.88 6.4 14.88 6.4 14.58 6.07 14.58 6.07 14.16 ;
      POLYGON 5.14 20.64 5.14 20.94 6.51 20.94 6.51 21.36 7.41 21.36 7.41 20.64 ;
      RECT 7.82 1 10.78 1.57 ;
      POLYGON 7.82 8.99 7.82 9.29 8.81 9.29 8.81 9.71 9.91 9.71 9.91 9.29 10.78 9.29 10.78 8.99 ;
      RECT 13.05 8.9 15.845 9.14 ;
      RECT 13.895 2.19 16.76 2.43 ;
      POLYGON 13.945 4.46 13.945 4.7 17.55 4.7 17.55 5.18 18.45 5.18 18.45 4.46 ;
      RECT 13.945 11.17 15.795 21.68 ;
      RECT 14.52 2.665 15.22 4.22 ;
      RECT 14.52 9.375 15.22 10.93 ;
      POLYGON 16.01 14.16 16.01 14.88 17.44 14.88 17.44 14.58 17.11 14.58 17.11 14.16 ;
      POLYGON 16.18 20.64 16.18 20.94 17.55 20.94 17.55 21.36 18.45 21.36 18.45 20.64 ;
      RECT 18.86 1 21.82 1.57 ;
      POLYGON 18.86 8.99 18.86 9.29 19.85 9.29 19.85 9.71 20.95 9.71 20.95 9.29 21.82 9.29 21.82 8.99 ;
    LAYER Metal2 ;
      POLYGON 2.905 2.665 2.905 4.22 4.755 4.22 4.755 3.94 8.86 3.94 8.86 9.7 9.86 9.7 9.86 2.895 8.86 2.895 8.86 2.94 4.755 2.94 4.755 2.665 ;
      POLYGON 2.905 9.375 2.905 10.93 4.755 10.93 4.755 10.65 5.02 10.65 5.02 9.65 4.755 9.65 4.755 9.375 ;
      RECT 5.32 2.11 5.72 2.51 ;
      RECT 6.56 4.47 7.36 21.35 ;
      POLYGON 13.945 2.665 13.945 4.22 15.795 4.22 15.795 3.94 19.9 3.94 19.9 9.7 20.9 9.7 20.9 2.895 19.9 2.895 19.9 2.94 15.795 2.94 15.795 2.665 ;
      POLYGON 13.945 9.375 13.945 10.93 15.795 10.93 15.795 10.65 16.06 10.65 16.06 9.65 15.795 9.65 15.795 9.375 ;
      RECT 16.36 2.11 16.76 2.51 ;
      RECT 17.6 4.47 18.4 21.35 ;
  END
END cml_ef_1
