VERSION 5.8 ;

MACRO cml_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias 0 0 ;
  SIZE 82.08 BY 22.68 ;
  SYMMETRY X Y ;
  SITE cml_site ;
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.21 82.08 2.41 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 82.08 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 82.08 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 82.08 1 ;
      LAYER Metal2 ;
        RECT 0 -1 82.08 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.7 1 2.66 1.67 ;
      RECT 0.7 17.26 5.54 17.56 ;
      RECT 3.58 1.37 5.54 1.67 ;
      RECT 6.46 1.37 8.42 1.67 ;
      POLYGON 6.46 18.7 6.46 19 7.77 19 7.77 19.42 8.07 19.42 8.07 19 8.42 19 8.42 18.7 ;
      RECT 9.34 1.37 11.3 1.67 ;
      POLYGON 9.34 11.65 9.34 11.95 10.65 11.95 10.65 12.37 10.95 12.37 10.95 11.95 11.3 11.95 11.3 11.65 ;
      POLYGON 12.17 12.24 12.17 13.37 14.18 13.37 14.18 13.07 13.27 13.07 13.27 12.24 ;
      RECT 12.22 1 14.18 1.67 ;
      RECT 12.22 7.75 14.18 8.05 ;
      RECT 12.22 21.09 14.18 21.68 ;
      RECT 15.37 1 15.83 1.67 ;
      RECT 15.37 10.7 15.83 11 ;
      RECT 16.81 1.37 18.71 1.67 ;
      RECT 16.81 16.38 17.27 21.68 ;
      RECT 18.25 16.38 20.15 16.68 ;
      RECT 19.69 1.37 21.59 1.67 ;
      RECT 21.13 16.38 21.59 16.68 ;
      RECT 24.57 2.19 27.135 2.43 ;
      RECT 24.57 4.46 27.085 4.7 ;
      RECT 24.57 8.9 32.685 9.14 ;
      RECT 25.235 11.18 33.51 11.62 ;
      RECT 25.81 2.665 26.51 4.22 ;
      RECT 25.81 9.375 26.51 10.93 ;
      RECT 27.66 9.375 28.36 10.93 ;
      RECT 29.51 9.375 30.21 10.93 ;
      RECT 30.81 2.19 33.375 2.43 ;
      RECT 30.81 4.46 33.325 4.7 ;
      RECT 31.36 9.375 32.06 10.93 ;
      RECT 32.05 2.665 32.75 4.22 ;
      RECT 36.09 8.9 44.205 9.14 ;
      RECT 36.755 11.18 45.03 11.62 ;
      RECT 37.05 2.19 39.615 2.43 ;
      RECT 37.05 4.46 39.565 4.7 ;
      RECT 37.33 9.375 38.03 10.93 ;
      RECT 38.29 2.665 38.99 4.22 ;
      RECT 39.18 9.375 39.88 10.93 ;
      RECT 41.03 9.375 41.73 10.93 ;
      RECT 42.88 9.375 43.58 10.93 ;
      RECT 43.29 2.19 45.855 2.43 ;
      RECT 43.29 4.46 45.805 4.7 ;
      RECT 44.53 2.665 45.23 4.22 ;
      RECT 47.61 8.9 55.725 9.14 ;
      RECT 48.275 11.18 56.55 11.62 ;
      RECT 48.85 9.375 49.55 10.93 ;
      RECT 49.53 2.19 52.095 2.43 ;
      POLYGON 50.195 4.46 50.195 4.7 52.41 4.7 52.41 5.18 52.71 5.18 52.71 4.46 ;
      RECT 50.7 9.375 51.4 10.93 ;
      RECT 50.77 2.665 51.47 4.22 ;
      RECT 52.55 9.375 53.25 10.93 ;
      RECT 54.4 9.375 55.1 10.93 ;
      RECT 55.77 2.19 58.335 2.43 ;
      POLYGON 56.435 4.46 56.435 4.7 58.65 4.7 58.65 5.18 58.95 5.18 58.95 4.46 ;
      RECT 57.01 2.665 57.71 4.22 ;
      RECT 59.13 8.9 67.245 9.14 ;
      RECT 59.795 11.18 68.07 11.62 ;
      RECT 60.37 9.375 61.07 10.93 ;
      RECT 62.01 2.19 64.575 2.43 ;
      RECT 62.22 9.375 62.92 10.93 ;
      POLYGON 62.675 4.46 62.675 4.7 64.89 4.7 64.89 5.18 65.19 5.18 65.19 4.46 ;
      RECT 63.25 2.665 63.95 4.22 ;
      RECT 64.07 9.375 64.77 10.93 ;
      RECT 65.92 9.375 66.62 10.93 ;
      RECT 68.25 2.19 70.815 2.43 ;
      POLYGON 68.915 4.46 68.915 4.7 71.13 4.7 71.13 5.18 71.43 5.18 71.43 4.46 ;
      RECT 69.49 2.665 70.19 4.22 ;
      RECT 70.65 8.9 73.215 9.14 ;
      POLYGON 70.65 11.17 70.65 11.41 71.315 11.41 71.315 21.68 73.165 21.68 73.165 11.17 ;
      RECT 71.89 9.375 72.59 10.93 ;
      RECT 74.49 2.19 77.055 2.43 ;
      POLYGON 74.49 4.46 74.49 4.7 76.01 4.7 76.01 5.59 77.11 5.59 77.11 4.46 ;
      POLYGON 74.57 10.69 74.57 11.41 79.405 11.41 79.405 11.17 75.67 11.17 75.67 10.69 ;
      RECT 75.73 2.665 76.43 4.22 ;
      POLYGON 76.01 8.01 76.01 9.14 79.455 9.14 79.455 8.9 77.11 8.9 77.11 8.01 ;
      RECT 78.13 9.375 78.83 10.93 ;
    LAYER Metal2 ;
      POLYGON 3.98 1.375 3.98 4.15 3.73 4.15 3.73 4.85 3.98 4.85 3.98 7.13 4.18 7.13 4.18 4.85 4.43 4.85 4.43 4.15 4.18 4.15 4.18 1.375 ;
      RECT 6.86 1.375 7.06 7.13 ;
      RECT 7.82 7.37 8.02 19.41 ;
      RECT 9.74 1.375 9.94 6.29 ;
      RECT 10.7 7.37 10.9 12.36 ;
      RECT 12.22 8.48 13.22 13.36 ;
      RECT 13.58 7.755 13.78 12.59 ;
      POLYGON 15.5 2.06 15.5 2.11 15.4 2.11 15.4 2.51 15.5 2.51 15.5 10.995 15.7 10.995 15.7 2.51 15.8 2.51 15.8 2.11 15.7 2.11 15.7 2.06 ;
      RECT 21.26 6.73 21.46 16.675 ;
      POLYGON 22.22 8.48 22.22 8.68 21.97 8.68 21.97 9.38 22.22 9.38 22.22 9.58 22.42 9.58 22.42 9.38 22.67 9.38 22.67 8.68 22.42 8.68 22.42 8.48 ;
      RECT 24.62 2.165 24.82 9.165 ;
      POLYGON 25.415 1 25.415 2.665 25.235 2.665 25.235 4.22 27.085 4.22 27.085 2.665 26.905 2.665 26.905 1 ;
      POLYGON 25.235 9.375 25.235 10.93 28.94 10.93 28.94 12.59 29.14 12.59 29.14 10.93 32.635 10.93 32.635 9.375 ;
      RECT 30.86 2.165 31.06 6.29 ;
      POLYGON 31.655 1 31.655 2.665 31.475 2.665 31.475 4.22 33.325 4.22 33.325 2.665 33.145 2.665 33.145 1 ;
      RECT 33.26 6.73 33.46 11.545 ;
      RECT 36.14 5.89 36.34 9.165 ;
      POLYGON 36.755 9.375 36.755 10.93 40.46 10.93 40.46 12.59 40.66 12.59 40.66 10.93 44.155 10.93 44.155 9.375 ;
      RECT 37.1 2.165 37.3 6.29 ;
      POLYGON 37.895 1 37.895 2.665 37.715 2.665 37.715 4.22 39.565 4.22 39.565 2.665 39.385 2.665 39.385 1 ;
      RECT 43.34 2.165 43.54 6.29 ;
      POLYGON 44.135 1 44.135 2.665 43.955 2.665 43.955 4.22 45.805 4.22 45.805 2.665 45.625 2.665 45.625 1 ;
      RECT 44.78 6.73 44.98 11.545 ;
      RECT 47.66 5.89 47.86 9.165 ;
      POLYGON 48.275 9.375 48.275 10.93 51.98 10.93 51.98 12.59 52.18 12.59 52.18 10.93 55.675 10.93 55.675 9.375 ;
      RECT 49.58 2.165 49.78 7.13 ;
      POLYGON 50.375 1 50.375 2.665 50.195 2.665 50.195 4.22 52.045 4.22 52.045 2.665 51.865 2.665 51.865 1 ;
      RECT 52.46 4.22 52.66 5.44 ;
      RECT 55.82 2.165 56.02 7.13 ;
      RECT 56.3 6.73 56.5 11.545 ;
      POLYGON 56.615 1 56.615 2.665 56.435 2.665 56.435 4.22 58.285 4.22 58.285 2.665 58.105 2.665 58.105 1 ;
      RECT 58.7 4.22 58.9 5.44 ;
      RECT 59.18 5.89 59.38 9.165 ;
      POLYGON 59.795 9.375 59.795 10.93 63.5 10.93 63.5 12.59 63.7 12.59 63.7 10.93 67.195 10.93 67.195 9.375 ;
      RECT 62.06 2.165 62.26 7.13 ;
      POLYGON 62.855 1 62.855 2.665 62.675 2.665 62.675 4.22 64.525 4.22 64.525 2.665 64.345 2.665 64.345 1 ;
      RECT 64.94 4.22 65.14 5.44 ;
      RECT 67.82 6.73 68.02 11.545 ;
      RECT 68.3 2.165 68.5 7.13 ;
      POLYGON 69.095 1 69.095 2.665 68.915 2.665 68.915 4.22 70.765 4.22 70.765 2.665 70.585 2.665 70.585 1 ;
      RECT 70.7 8.875 70.9 11.435 ;
      RECT 71.18 4.22 71.38 5.44 ;
      POLYGON 71.315 9.375 71.315 10.93 73.165 10.93 73.165 10.65 74.62 10.65 74.62 11.4 75.62 11.4 75.62 9.6 74.62 9.6 74.62 9.65 73.165 9.65 73.165 9.375 ;
      RECT 74.54 2.165 74.74 4.725 ;
      POLYGON 75.155 2.665 75.155 4.22 77.005 4.22 77.005 3.94 77.5 3.94 77.5 5.44 78.5 5.44 78.5 2.895 77.5 2.895 77.5 2.94 77.005 2.94 77.005 2.665 ;
      RECT 76.06 4.47 77.06 9.58 ;
      POLYGON 77.98 7.37 77.98 9.375 77.555 9.375 77.555 10.93 79.405 10.93 79.405 9.375 78.98 9.375 78.98 7.37 ;
    LAYER Metal3 ;
      RECT 3.73 4.15 4.43 4.85 ;
      RECT 3.93 6.78 68.55 7.08 ;
      RECT 7.77 7.42 79.03 8.12 ;
      RECT 9.69 5.94 59.43 6.24 ;
      RECT 12.17 8.53 77.11 9.53 ;
      RECT 13.53 12.24 63.75 12.54 ;
      RECT 52.41 4.27 78.55 5.39 ;
    LAYER Metal4 ;
      RECT 3.73 4.15 4.43 4.85 ;
      RECT 21.97 8.68 22.67 9.38 ;
    LAYER Metal5 ;
      RECT 0.3 1.4 13.05 14.15 ;
      RECT 21.82 8.53 22.82 9.53 ;
    LAYER TopMetal1 ;
      POLYGON 1.005 2.105 1.005 13.445 12.345 13.445 12.345 9.85 22.95 9.85 22.95 8.21 12.345 8.21 12.345 2.105 ;
  END
END cml_bias
