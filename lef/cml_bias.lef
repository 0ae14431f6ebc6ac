VERSION 5.8 ;

MACRO cml_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias 0 0 ;
  SIZE 43.2 BY 22.68 ;
  SYMMETRY X Y ;
  SITE cml_site ;
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.21 43.2 2.41 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 43.2 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 43.2 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 43.2 1 ;
      LAYER Metal2 ;
        RECT 0 -1 43.2 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.97 1.37 1.43 1.67 ;
      RECT 0.97 6.64 1.43 6.94 ;
      RECT 1.035 5.135 31.605 5.365 ;
      RECT 2.41 1.37 2.87 1.67 ;
      RECT 2.41 7.46 2.87 7.76 ;
      RECT 2.475 5.555 36.885 5.785 ;
      RECT 3.85 1 4.31 1.67 ;
      RECT 3.85 10.7 4.31 11 ;
      RECT 5.29 1 5.75 1.67 ;
      RECT 5.29 17.22 5.75 17.52 ;
      RECT 6.73 1.37 8.63 1.67 ;
      RECT 6.73 18.54 7.19 21.68 ;
      RECT 8.17 18.54 10.07 18.84 ;
      RECT 9.61 1.37 11.51 1.67 ;
      RECT 11.05 18.54 12.95 18.84 ;
      RECT 12.49 1.37 14.39 1.67 ;
      RECT 13.93 18.54 14.39 18.84 ;
      RECT 15.58 1.37 17.54 1.67 ;
      RECT 15.58 17.13 17.54 21.68 ;
      RECT 16.395 7.655 22.005 7.885 ;
      RECT 21.69 2.19 24.485 2.43 ;
      RECT 21.69 8.9 30.785 9.14 ;
      RECT 21.69 11.17 24.435 11.41 ;
      RECT 22.585 4.46 24.435 4.7 ;
      RECT 23.16 2.665 23.86 4.22 ;
      RECT 23.16 9.375 23.86 10.93 ;
      RECT 28.835 2.19 38.935 2.43 ;
      RECT 28.885 4.46 31.59 4.7 ;
      RECT 28.885 11.17 31.59 11.41 ;
      RECT 29.46 2.665 30.16 4.22 ;
      RECT 29.46 9.375 30.16 10.93 ;
      RECT 35.135 8.9 37.83 9.14 ;
      RECT 35.185 4.47 38.885 4.91 ;
      POLYGON 35.185 11.17 35.185 21.68 37.035 21.68 37.035 11.41 37.83 11.41 37.83 11.17 ;
      RECT 35.76 2.665 36.46 4.22 ;
      RECT 35.76 9.375 36.46 10.93 ;
      RECT 37.61 2.665 38.31 4.22 ;
      RECT 42.25 1 42.71 1.67 ;
      RECT 42.25 4.72 42.71 5.02 ;
    LAYER Metal2 ;
      POLYGON 1.1 1.375 1.1 2.11 1 2.11 1 2.51 1.1 2.51 1.1 2.56 1.3 2.56 1.3 2.51 1.4 2.51 1.4 2.11 1.3 2.11 1.3 1.375 ;
      RECT 1.1 5.085 1.3 6.935 ;
      POLYGON 2.54 1.375 2.54 2.11 2.44 2.11 2.44 2.51 2.54 2.51 2.54 2.56 2.74 2.56 2.74 2.51 2.84 2.51 2.84 2.11 2.74 2.11 2.74 1.375 ;
      RECT 2.54 5.505 2.74 7.755 ;
      POLYGON 3.98 2.06 3.98 2.11 3.88 2.11 3.88 2.51 3.98 2.51 3.98 10.995 4.18 10.995 4.18 2.51 4.28 2.51 4.28 2.11 4.18 2.11 4.18 2.06 ;
      RECT 5.42 5.505 5.62 17.515 ;
      RECT 14.06 5.505 14.26 18.835 ;
      RECT 16.06 1.375 17.06 7.935 ;
      POLYGON 21.49 7.42 21.49 8.12 21.74 8.12 21.74 11.435 21.94 11.435 21.94 8.12 22.19 8.12 22.19 7.42 ;
      RECT 21.74 2.165 21.94 5.835 ;
      POLYGON 22.765 1 22.765 2.665 22.585 2.665 22.585 4.22 24.435 4.22 24.435 2.665 24.255 2.665 24.255 1 ;
      POLYGON 23.18 4.435 23.18 9.375 22.585 9.375 22.585 10.93 24.435 10.93 24.435 9.375 23.38 9.375 23.38 4.435 ;
      RECT 26.06 7.95 26.26 9.65 ;
      POLYGON 27.5 2.06 27.5 2.11 27.4 2.11 27.4 2.51 27.5 2.51 27.5 10.3 27.7 10.3 27.7 10.25 28.885 10.25 28.885 10.93 30.735 10.93 30.735 9.375 28.885 9.375 28.885 10.05 27.7 10.05 27.7 2.51 27.8 2.51 27.8 2.11 27.7 2.11 27.7 2.06 ;
      POLYGON 29.065 1 29.065 2.665 28.885 2.665 28.885 4.22 30.735 4.22 30.735 2.665 30.555 2.665 30.555 1 ;
      RECT 31.34 2.165 31.54 5.415 ;
      POLYGON 35.185 9.375 35.185 10.05 31.54 10.05 31.54 10 31.34 10 31.34 11.435 31.54 11.435 31.54 10.25 35.185 10.25 35.185 10.93 37.035 10.93 37.035 9.375 ;
      POLYGON 35.185 2.665 35.185 4.22 38.885 4.22 38.885 3.545 42.38 3.545 42.38 5.015 42.58 5.015 42.58 3.295 42.38 3.295 42.38 3.34 38.885 3.34 38.885 2.665 ;
      RECT 36.62 4.545 36.82 5.835 ;
      RECT 37.58 8.875 37.78 11.435 ;
    LAYER Metal3 ;
      RECT 1.81 0.26 2.51 0.96 ;
      RECT 6.61 0.26 7.31 0.96 ;
      RECT 11.41 0.26 12.11 0.96 ;
      RECT 16.21 0.26 16.91 0.96 ;
      RECT 21.49 7.42 22.19 8.12 ;
    LAYER Metal4 ;
      RECT 1.81 0.26 2.51 0.96 ;
      RECT 6.61 0.26 7.31 0.96 ;
      RECT 11.41 0.26 12.11 0.96 ;
      RECT 16.21 0.26 16.91 0.96 ;
      RECT 21.49 7.42 22.19 8.12 ;
    LAYER Metal5 ;
      RECT 0.3 -0.3 21 20.9 ;
      RECT 21.34 7.27 22.34 8.27 ;
    LAYER TopMetal1 ;
      POLYGON 1.2 0.85 1.2 19.75 20.1 19.75 20.1 8.59 22.47 8.59 22.47 6.95 20.1 6.95 20.1 0.85 ;
  END
END cml_bias
