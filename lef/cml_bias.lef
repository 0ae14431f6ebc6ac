VERSION 5.8 ;

MACRO cml_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias 0 0 ;
  SIZE 85.44 BY 22.68 ;
  SYMMETRY X Y ;
  SITE cml_site ;
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.21 85.44 2.41 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 85.44 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 85.44 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 85.44 1 ;
      LAYER Metal2 ;
        RECT 0 -1 85.44 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.7 1 2.66 1.67 ;
      RECT 0.7 17.26 5.54 17.56 ;
      RECT 3.58 1.37 5.54 1.67 ;
      RECT 6.46 1.37 8.42 1.67 ;
      POLYGON 6.46 18.7 6.46 19 7.77 19 7.77 19.42 8.07 19.42 8.07 19 8.42 19 8.42 18.7 ;
      RECT 9.21 1.37 10.07 1.67 ;
      RECT 9.61 11.65 10.47 11.95 ;
      RECT 10.65 1.37 11.51 1.67 ;
      RECT 11.05 11.65 11.91 11.95 ;
      RECT 12.09 1.37 12.95 1.67 ;
      RECT 12.49 11.65 13.35 11.95 ;
      RECT 13.53 1.37 14.39 1.67 ;
      RECT 13.93 11.65 14.79 11.95 ;
      POLYGON 15.53 12.24 15.53 13.37 17.54 13.37 17.54 13.07 16.63 13.07 16.63 12.24 ;
      RECT 15.58 1 17.54 1.67 ;
      RECT 15.58 7.75 17.54 8.05 ;
      RECT 15.58 21.09 17.54 21.68 ;
      RECT 18.73 1 19.19 1.67 ;
      RECT 18.73 10.7 19.19 11 ;
      RECT 20.17 1.37 22.07 1.67 ;
      RECT 20.17 16.38 20.63 21.68 ;
      RECT 21.61 16.38 23.51 16.68 ;
      RECT 23.05 1.37 24.95 1.67 ;
      RECT 24.49 16.38 24.95 16.68 ;
      RECT 27.93 2.19 30.495 2.43 ;
      RECT 27.93 4.46 30.445 4.7 ;
      RECT 27.93 8.9 36.045 9.14 ;
      RECT 28.595 11.18 36.87 11.62 ;
      RECT 29.17 2.665 29.87 4.22 ;
      RECT 29.17 9.375 29.87 10.93 ;
      RECT 31.02 9.375 31.72 10.93 ;
      RECT 32.87 9.375 33.57 10.93 ;
      RECT 34.72 9.375 35.42 10.93 ;
      RECT 34.785 2.19 37.35 2.43 ;
      RECT 34.835 4.46 37.35 4.7 ;
      RECT 35.41 2.665 36.11 4.22 ;
      RECT 39.45 8.9 47.565 9.14 ;
      RECT 40.115 11.18 48.39 11.62 ;
      RECT 40.41 2.19 42.975 2.43 ;
      RECT 40.41 4.46 42.925 4.7 ;
      RECT 40.69 9.375 41.39 10.93 ;
      RECT 41.65 2.665 42.35 4.22 ;
      RECT 42.54 9.375 43.24 10.93 ;
      RECT 44.39 9.375 45.09 10.93 ;
      RECT 46.24 9.375 46.94 10.93 ;
      RECT 46.65 2.19 49.215 2.43 ;
      RECT 46.65 4.46 49.165 4.7 ;
      RECT 47.89 2.665 48.59 4.22 ;
      RECT 50.97 8.9 59.085 9.14 ;
      RECT 51.635 11.18 59.91 11.62 ;
      RECT 52.21 9.375 52.91 10.93 ;
      RECT 52.89 2.19 55.455 2.43 ;
      POLYGON 53.555 4.46 53.555 4.7 55.77 4.7 55.77 5.18 56.07 5.18 56.07 4.46 ;
      RECT 54.06 9.375 54.76 10.93 ;
      RECT 54.13 2.665 54.83 4.22 ;
      RECT 55.91 9.375 56.61 10.93 ;
      RECT 57.76 9.375 58.46 10.93 ;
      RECT 59.13 2.19 61.695 2.43 ;
      POLYGON 59.795 4.46 59.795 4.7 62.01 4.7 62.01 5.18 62.31 5.18 62.31 4.46 ;
      RECT 60.37 2.665 61.07 4.22 ;
      RECT 62.49 8.9 70.605 9.14 ;
      RECT 63.155 11.18 71.43 11.62 ;
      RECT 63.73 9.375 64.43 10.93 ;
      RECT 65.37 2.19 67.935 2.43 ;
      RECT 65.58 9.375 66.28 10.93 ;
      POLYGON 66.035 4.46 66.035 4.7 68.25 4.7 68.25 5.18 68.55 5.18 68.55 4.46 ;
      RECT 66.61 2.665 67.31 4.22 ;
      RECT 67.43 9.375 68.13 10.93 ;
      RECT 69.28 9.375 69.98 10.93 ;
      RECT 71.61 2.19 74.175 2.43 ;
      POLYGON 72.275 4.46 72.275 4.7 74.49 4.7 74.49 5.18 74.79 5.18 74.79 4.46 ;
      RECT 72.85 2.665 73.55 4.22 ;
      RECT 74.01 8.9 76.575 9.14 ;
      POLYGON 74.01 11.17 74.01 11.41 74.675 11.41 74.675 21.68 76.525 21.68 76.525 11.17 ;
      RECT 75.25 9.375 75.95 10.93 ;
      RECT 77.85 2.19 80.415 2.43 ;
      POLYGON 77.85 4.46 77.85 4.7 79.37 4.7 79.37 5.59 80.47 5.59 80.47 4.46 ;
      POLYGON 77.93 10.69 77.93 11.41 82.765 11.41 82.765 11.17 79.03 11.17 79.03 10.69 ;
      RECT 79.09 2.665 79.79 4.22 ;
      POLYGON 79.37 8.01 79.37 9.14 82.815 9.14 82.815 8.9 80.47 8.9 80.47 8.01 ;
      RECT 81.49 9.375 82.19 10.93 ;
    LAYER Metal2 ;
      POLYGON 3.98 1.375 3.98 4.15 3.73 4.15 3.73 4.85 3.98 4.85 3.98 7.13 4.18 7.13 4.18 4.85 4.43 4.85 4.43 4.15 4.18 4.15 4.18 1.375 ;
      RECT 6.86 1.375 7.06 7.13 ;
      RECT 7.82 7.37 8.02 19.41 ;
      RECT 9.26 1.375 9.46 10.49 ;
      RECT 10.22 7.37 10.42 11.945 ;
      RECT 10.7 1.375 10.9 11.33 ;
      RECT 11.66 7.37 11.86 11.945 ;
      RECT 12.14 1.375 12.34 6.29 ;
      RECT 13.1 7.37 13.3 11.945 ;
      RECT 13.58 1.27 13.78 2.86 ;
      RECT 14.54 7.37 14.74 11.945 ;
      RECT 15.58 8.48 16.58 13.36 ;
      RECT 16.94 7.755 17.14 12.59 ;
      POLYGON 18.86 2.06 18.86 2.11 18.76 2.11 18.76 2.51 18.86 2.51 18.86 10.995 19.06 10.995 19.06 2.51 19.16 2.51 19.16 2.11 19.06 2.11 19.06 2.06 ;
      RECT 24.62 6.73 24.82 16.675 ;
      POLYGON 25.58 8.48 25.58 8.68 25.33 8.68 25.33 9.38 25.58 9.38 25.58 9.58 25.78 9.58 25.78 9.38 26.03 9.38 26.03 8.68 25.78 8.68 25.78 8.48 ;
      RECT 27.98 2.165 28.18 10.49 ;
      POLYGON 28.775 1 28.775 2.665 28.595 2.665 28.595 4.22 30.445 4.22 30.445 2.665 30.265 2.665 30.265 1 ;
      POLYGON 28.595 9.375 28.595 10.93 32.3 10.93 32.3 12.59 32.5 12.59 32.5 10.93 35.995 10.93 35.995 9.375 ;
      POLYGON 35.015 1 35.015 2.665 34.835 2.665 34.835 4.22 36.685 4.22 36.685 2.665 36.505 2.665 36.505 1 ;
      RECT 36.62 6.73 36.82 11.545 ;
      RECT 37.1 2.165 37.3 11.33 ;
      RECT 39.5 8.875 39.7 11.33 ;
      POLYGON 40.115 9.375 40.115 10.93 43.82 10.93 43.82 12.59 44.02 12.59 44.02 10.93 47.515 10.93 47.515 9.375 ;
      RECT 40.46 2.165 40.66 6.29 ;
      POLYGON 41.255 1 41.255 2.665 41.075 2.665 41.075 4.22 42.925 4.22 42.925 2.665 42.745 2.665 42.745 1 ;
      RECT 46.7 1.27 46.9 4.725 ;
      POLYGON 47.495 1 47.495 2.665 47.315 2.665 47.315 4.22 49.165 4.22 49.165 2.665 48.985 2.665 48.985 1 ;
      RECT 48.14 6.73 48.34 11.545 ;
      RECT 51.02 5.89 51.22 9.165 ;
      POLYGON 51.635 9.375 51.635 10.93 55.34 10.93 55.34 12.59 55.54 12.59 55.54 10.93 59.035 10.93 59.035 9.375 ;
      RECT 52.94 2.165 53.14 7.13 ;
      POLYGON 53.735 1 53.735 2.665 53.555 2.665 53.555 4.22 55.405 4.22 55.405 2.665 55.225 2.665 55.225 1 ;
      RECT 55.82 4.22 56.02 5.44 ;
      RECT 59.18 2.165 59.38 7.13 ;
      RECT 59.66 6.73 59.86 11.545 ;
      POLYGON 59.975 1 59.975 2.665 59.795 2.665 59.795 4.22 61.645 4.22 61.645 2.665 61.465 2.665 61.465 1 ;
      RECT 62.06 4.22 62.26 5.44 ;
      RECT 62.54 1.27 62.74 9.165 ;
      POLYGON 63.155 9.375 63.155 10.93 66.86 10.93 66.86 12.59 67.06 12.59 67.06 10.93 70.555 10.93 70.555 9.375 ;
      RECT 65.42 2.165 65.62 7.13 ;
      POLYGON 66.215 1 66.215 2.665 66.035 2.665 66.035 4.22 67.885 4.22 67.885 2.665 67.705 2.665 67.705 1 ;
      RECT 68.3 4.22 68.5 5.44 ;
      RECT 71.18 6.73 71.38 11.545 ;
      RECT 71.66 2.165 71.86 7.13 ;
      POLYGON 72.455 1 72.455 2.665 72.275 2.665 72.275 4.22 74.125 4.22 74.125 2.665 73.945 2.665 73.945 1 ;
      RECT 74.06 8.875 74.26 11.435 ;
      RECT 74.54 4.22 74.74 5.44 ;
      POLYGON 74.675 9.375 74.675 10.93 76.525 10.93 76.525 10.65 77.98 10.65 77.98 11.4 78.98 11.4 78.98 9.6 77.98 9.6 77.98 9.65 76.525 9.65 76.525 9.375 ;
      RECT 77.9 2.165 78.1 4.725 ;
      POLYGON 78.515 2.665 78.515 4.22 80.365 4.22 80.365 3.94 80.86 3.94 80.86 5.44 81.86 5.44 81.86 2.895 80.86 2.895 80.86 2.94 80.365 2.94 80.365 2.665 ;
      RECT 79.42 4.47 80.42 9.58 ;
      POLYGON 81.34 7.37 81.34 9.375 80.915 9.375 80.915 10.93 82.765 10.93 82.765 9.375 82.34 9.375 82.34 7.37 ;
    LAYER Metal3 ;
      RECT 3.73 4.15 4.43 4.85 ;
      RECT 3.93 6.78 71.91 7.08 ;
      RECT 7.77 7.42 82.39 8.12 ;
      RECT 9.21 10.14 28.23 10.44 ;
      RECT 10.65 10.98 39.75 11.28 ;
      RECT 12.09 5.94 51.27 6.24 ;
      RECT 13.53 1.32 62.79 1.62 ;
      RECT 15.53 8.53 80.47 9.53 ;
      RECT 16.89 12.24 67.11 12.54 ;
      RECT 55.77 4.27 81.91 5.39 ;
    LAYER Metal4 ;
      RECT 3.73 4.15 4.43 4.85 ;
      RECT 25.33 8.68 26.03 9.38 ;
    LAYER Metal5 ;
      RECT 0.3 1.4 13.05 14.15 ;
      RECT 25.18 8.53 26.18 9.53 ;
    LAYER TopMetal1 ;
      POLYGON 1.005 2.105 1.005 13.445 12.345 13.445 12.345 9.85 26.31 9.85 26.31 8.21 12.345 8.21 12.345 2.105 ;
  END
END cml_bias
