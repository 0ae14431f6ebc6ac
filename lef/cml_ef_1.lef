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
        RECT 5.5 9.6 6.5 14.87 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.54 9.6 17.54 14.87 ;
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
      RECT 2.65 4.46 4.755 4.77 ;
      RECT 2.855 2.19 5.72 2.43 ;
      RECT 2.905 11.17 4.755 21.68 ;
      RECT 3.48 2.665 4.18 4.22 ;
      RECT 3.48 9.375 4.18 10.93 ;
      RECT 5.25 20.64 6.75 21.36 ;
      RECT 5.38 14.16 6.64 14.88 ;
      RECT 7.82 1 10.78 1.57 ;
      RECT 7.82 8.99 10.78 9.71 ;
      RECT 13.05 8.9 15.845 9.14 ;
      RECT 13.69 4.46 15.795 4.77 ;
      RECT 13.895 2.19 16.76 2.43 ;
      RECT 13.945 11.17 15.795 21.68 ;
      RECT 14.52 2.665 15.22 4.22 ;
      RECT 14.52 9.375 15.22 10.93 ;
      RECT 16.29 20.64 17.79 21.36 ;
      RECT 16.42 14.16 17.68 14.88 ;
      RECT 18.86 1 21.82 1.57 ;
      RECT 18.86 8.99 21.82 9.71 ;
    LAYER Metal2 ;
      RECT 1.81 9.65 2.06 10.35 ;
      RECT 2.26 9.65 2.51 10.35 ;
      RECT 2.7 4.47 4.5 6.54 ;
      POLYGON 2.905 2.665 2.905 4.22 4.755 4.22 4.755 3.94 8.86 3.94 8.86 9.7 9.86 9.7 9.86 2.895 8.86 2.895 8.86 2.94 4.755 2.94 4.755 2.665 ;
      POLYGON 2.905 9.375 2.905 10.93 4.755 10.93 4.755 10.65 5.5 10.65 5.5 9.65 4.755 9.65 4.755 9.375 ;
      RECT 5.3 17.4 6.7 21.35 ;
      RECT 5.32 2.11 5.72 2.51 ;
      RECT 7.04 5.64 7.84 18.3 ;
      RECT 12.85 9.65 13.1 10.35 ;
      RECT 13.3 9.65 13.55 10.35 ;
      RECT 13.74 4.47 15.54 6.54 ;
      POLYGON 13.945 2.665 13.945 4.22 15.795 4.22 15.795 3.94 19.9 3.94 19.9 9.7 20.9 9.7 20.9 2.895 19.9 2.895 19.9 2.94 15.795 2.94 15.795 2.665 ;
      POLYGON 13.945 9.375 13.945 10.93 15.795 10.93 15.795 10.65 16.54 10.65 16.54 9.65 15.795 9.65 15.795 9.375 ;
      RECT 16.34 17.4 17.74 21.35 ;
      RECT 16.36 2.11 16.76 2.51 ;
      RECT 18.08 5.64 18.88 18.3 ;
    LAYER Metal3 ;
      RECT 1.81 9.65 2.51 10.35 ;
      RECT 2.65 5.69 7.89 6.49 ;
      RECT 5.25 17.45 7.89 18.25 ;
      RECT 12.85 9.65 13.55 10.35 ;
      RECT 13.69 5.69 18.93 6.49 ;
      RECT 16.29 17.45 18.93 18.25 ;
    LAYER Metal4 ;
      RECT 1.81 9.65 2.51 10.35 ;
      RECT 12.85 9.65 13.55 10.35 ;
    LAYER Metal5 ;
      RECT 1.66 9.5 2.66 10.5 ;
      POLYGON 6.505 8.825 6.505 11.175 8.855 11.175 8.855 10.35 13.55 10.35 13.55 9.65 8.855 9.65 8.855 8.825 ;
    LAYER TopMetal1 ;
      RECT 1.53 9.18 8.69 10.82 ;
  END
END cml_ef_1
