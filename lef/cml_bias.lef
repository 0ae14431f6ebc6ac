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
      POLYGON 0.97 6.64 0.97 6.94 1.05 6.94 1.05 7.36 1.35 7.36 1.35 6.94 1.43 6.94 1.43 6.64 ;
      RECT 1.05 5.1 31.59 5.4 ;
      RECT 2.41 1.37 2.87 1.67 ;
      POLYGON 2.41 7.46 2.41 7.76 2.49 7.76 2.49 8.18 2.79 8.18 2.79 7.76 2.87 7.76 2.87 7.46 ;
      RECT 2.49 5.94 36.87 6.24 ;
      RECT 3.85 1 4.31 1.67 ;
      POLYGON 3.85 10.7 3.85 11 3.93 11 3.93 11.42 4.23 11.42 4.23 11 4.31 11 4.31 10.7 ;
      RECT 5.29 1 5.75 1.67 ;
      RECT 5.29 17.22 5.75 17.52 ;
      RECT 6.73 1.37 8.63 1.67 ;
      RECT 6.73 18.54 7.19 21.68 ;
      RECT 8.17 18.54 10.07 18.84 ;
      RECT 9.61 1.37 11.51 1.67 ;
      RECT 11.05 18.54 12.95 18.84 ;
      RECT 12.49 1.37 14.39 1.67 ;
      RECT 13.93 18.54 14.39 18.84 ;
      POLYGON 16.01 1.45 16.01 1.87 15.58 1.87 15.58 2.17 17.54 2.17 17.54 1.87 17.11 1.87 17.11 1.45 ;
      RECT 15.58 17.63 17.54 21.68 ;
      POLYGON 21.49 8.9 21.49 10.03 22.19 10.03 22.19 9.14 30.785 9.14 30.785 8.9 ;
      POLYGON 21.49 10.28 21.49 11.41 24.435 11.41 24.435 11.17 22.19 11.17 22.19 10.28 ;
      RECT 21.69 2.19 24.485 2.43 ;
      RECT 22.53 4.46 24.435 4.7 ;
      RECT 23.16 2.665 23.86 4.22 ;
      RECT 23.16 9.375 23.86 10.93 ;
      RECT 28.835 2.19 38.935 2.43 ;
      RECT 28.885 4.46 31.59 4.7 ;
      POLYGON 31.37 10.69 31.37 11.17 28.885 11.17 28.885 11.41 32.47 11.41 32.47 10.69 ;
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
      RECT 1.1 1.375 1.3 5.45 ;
      RECT 1.1 6.53 1.3 7.35 ;
      RECT 2.54 1.375 2.74 6.29 ;
      RECT 2.54 6.53 2.74 8.17 ;
      RECT 3.98 6.53 4.18 11.41 ;
      RECT 5.42 5.89 5.62 17.515 ;
      RECT 14.06 5.89 14.26 18.835 ;
      RECT 16.06 1.46 17.06 8.59 ;
      POLYGON 21.54 7.79 21.54 7.84 21.49 7.84 21.49 8.54 21.54 8.54 21.54 11.4 22.14 11.4 22.14 8.54 22.19 8.54 22.19 7.84 22.14 7.84 22.14 7.79 ;
      RECT 21.74 2.165 21.94 6.29 ;
      POLYGON 22.58 4.435 22.58 10.9 22.585 10.9 22.585 10.93 24.435 10.93 24.435 9.375 23.98 9.375 23.98 4.435 ;
      POLYGON 22.765 1 22.765 2.665 22.585 2.665 22.585 4.22 24.435 4.22 24.435 2.665 24.255 2.665 24.255 1 ;
      RECT 26.06 7.95 26.26 9.65 ;
      POLYGON 27.1 2.06 27.1 10.7 28.1 10.7 28.1 10.65 28.885 10.65 28.885 10.93 30.735 10.93 30.735 9.375 28.885 9.375 28.885 9.65 28.1 9.65 28.1 2.06 ;
      POLYGON 29.065 1 29.065 2.665 28.885 2.665 28.885 4.22 30.735 4.22 30.735 2.665 30.555 2.665 30.555 1 ;
      RECT 31.34 2.165 31.54 5.45 ;
      POLYGON 35.185 9.375 35.185 9.65 32.42 9.65 32.42 9.6 31.42 9.6 31.42 11.4 32.42 11.4 32.42 10.65 35.185 10.65 35.185 10.93 37.035 10.93 37.035 9.375 ;
      POLYGON 35.185 2.665 35.185 4.22 38.885 4.22 38.885 3.545 42.38 3.545 42.38 5.015 42.58 5.015 42.58 3.295 42.38 3.295 42.38 3.34 38.885 3.34 38.885 2.665 ;
      RECT 36.62 4.545 36.82 6.29 ;
      RECT 37.58 8.875 37.78 11.435 ;
    LAYER Metal3 ;
      RECT 1.05 6.58 28.15 7.28 ;
      RECT 1.81 0.26 2.51 0.96 ;
      RECT 6.61 0.26 7.31 0.96 ;
      RECT 11.41 0.26 12.11 0.96 ;
      RECT 16.01 7.84 22.19 8.54 ;
      RECT 16.21 0.26 16.91 0.96 ;
    LAYER Metal4 ;
      RECT 1.81 0.26 2.51 0.96 ;
      RECT 6.61 0.26 7.31 0.96 ;
      RECT 11.41 0.26 12.11 0.96 ;
      RECT 16.21 0.26 16.91 0.96 ;
      RECT 21.49 7.84 22.19 8.54 ;
    LAYER Metal5 ;
      RECT 0.3 -0.3 21 20.9 ;
      RECT 21.34 7.69 22.34 8.69 ;
    LAYER TopMetal1 ;
      POLYGON 1.2 0.85 1.2 19.75 20.1 19.75 20.1 9.01 22.47 9.01 22.47 7.37 20.1 7.37 20.1 0.85 ;
  END
END cml_bias
