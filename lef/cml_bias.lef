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
      RECT 0.7 17.26 5.54 17.76 ;
      RECT 3.58 1.36 5.54 1.67 ;
      RECT 6.46 1.36 8.42 1.67 ;
      RECT 6.46 18.7 8.42 19.42 ;
      RECT 9.21 1.37 10.07 1.67 ;
      RECT 9.61 11.65 10.47 11.95 ;
      RECT 10.65 1.37 11.51 1.67 ;
      RECT 11.05 11.65 11.91 11.95 ;
      RECT 12.09 1.37 12.95 1.67 ;
      RECT 12.49 11.65 13.35 11.95 ;
      RECT 13.53 1.37 14.39 1.67 ;
      RECT 13.93 11.65 14.79 11.95 ;
      RECT 15.06 21.09 18.06 21.68 ;
      RECT 15.23 12.465 17.54 13.37 ;
      RECT 15.58 1 17.54 1.67 ;
      RECT 15.58 7.75 17.67 8.05 ;
      RECT 18.56 1 19.36 1.67 ;
      RECT 18.71 10.7 19.21 11.42 ;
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
      RECT 53.555 4.46 56.17 5.26 ;
      RECT 54.06 9.375 54.76 10.93 ;
      RECT 54.13 2.665 54.83 4.22 ;
      RECT 55.91 9.375 56.61 10.93 ;
      RECT 57.76 9.375 58.46 10.93 ;
      RECT 59.13 2.19 61.695 2.43 ;
      RECT 59.795 4.46 62.41 5.26 ;
      RECT 60.37 2.665 61.07 4.22 ;
      RECT 63.105 8.9 70.605 9.14 ;
      RECT 63.155 11.18 71.43 11.62 ;
      RECT 63.73 9.375 64.43 10.93 ;
      RECT 65.37 2.19 67.935 2.43 ;
      RECT 65.58 9.375 66.28 10.93 ;
      RECT 66.035 4.46 68.65 5.26 ;
      RECT 66.61 2.665 67.31 4.22 ;
      RECT 67.43 9.375 68.13 10.93 ;
      RECT 69.28 9.375 69.98 10.93 ;
      RECT 71.61 2.19 74.175 2.43 ;
      RECT 72.275 4.46 74.89 5.26 ;
      RECT 72.85 2.665 73.55 4.22 ;
      RECT 74.01 8.9 76.575 9.14 ;
      POLYGON 74.01 11.17 74.01 11.41 74.5 11.41 74.5 21.68 76.7 21.68 76.7 11.17 ;
      RECT 75.25 9.375 75.95 10.93 ;
      RECT 77.83 11.17 82.765 13.17 ;
      RECT 77.85 2.19 80.415 2.43 ;
      POLYGON 77.85 4.46 77.85 4.7 78.515 4.7 78.515 5.285 80.77 5.285 80.77 4.46 ;
      RECT 79.07 6.14 82.815 9.14 ;
      RECT 79.09 2.665 79.79 4.22 ;
      RECT 81.49 9.375 82.19 10.93 ;
    LAYER Metal2 ;
      RECT 3.68 1.37 4.48 7.13 ;
      RECT 6.56 1.37 7.36 7.13 ;
      RECT 7.77 9.74 8.07 19.41 ;
      RECT 9.26 1.375 9.46 11.75 ;
      RECT 10.22 9.74 10.42 11.945 ;
      RECT 10.7 1.375 10.9 12.59 ;
      RECT 11.66 9.74 11.86 11.945 ;
      RECT 12.14 1.375 12.34 6.29 ;
      RECT 13.1 9.74 13.3 11.945 ;
      RECT 13.58 1.27 13.78 2.86 ;
      RECT 14.54 9.74 14.74 11.945 ;
      RECT 15.28 7.39 16.88 13.27 ;
      RECT 17.42 7.755 17.62 13.43 ;
      RECT 18.76 2.06 19.16 11.41 ;
      RECT 24.62 6.73 24.82 16.675 ;
      POLYGON 25.58 7.39 25.58 7.84 25.33 7.84 25.33 8.54 25.58 8.54 25.58 8.99 25.78 8.99 25.78 8.54 26.03 8.54 26.03 7.84 25.78 7.84 25.78 7.39 ;
      RECT 27.98 2.165 28.18 11.75 ;
      POLYGON 28.775 1 28.775 2.665 28.595 2.665 28.595 4.22 30.445 4.22 30.445 2.665 30.265 2.665 30.265 1 ;
      POLYGON 28.595 9.375 28.595 10.93 32.3 10.93 32.3 13.43 32.5 13.43 32.5 10.93 35.995 10.93 35.995 9.375 ;
      POLYGON 35.015 1 35.015 2.665 34.835 2.665 34.835 4.22 36.685 4.22 36.685 2.665 36.505 2.665 36.505 1 ;
      RECT 36.62 6.73 36.82 11.545 ;
      RECT 37.1 2.165 37.3 12.59 ;
      RECT 39.5 8.875 39.7 12.59 ;
      POLYGON 40.115 9.375 40.115 10.93 43.82 10.93 43.82 13.43 44.02 13.43 44.02 10.93 47.515 10.93 47.515 9.375 ;
      RECT 40.46 2.165 40.66 6.29 ;
      POLYGON 41.255 1 41.255 2.665 41.075 2.665 41.075 4.22 42.925 4.22 42.925 2.665 42.745 2.665 42.745 1 ;
      RECT 46.7 1.27 46.9 4.725 ;
      POLYGON 47.495 1 47.495 2.665 47.315 2.665 47.315 4.22 49.165 4.22 49.165 2.665 48.985 2.665 48.985 1 ;
      RECT 48.14 6.73 48.34 11.545 ;
      RECT 51.02 5.89 51.22 9.165 ;
      POLYGON 51.635 9.375 51.635 10.93 55.34 10.93 55.34 13.43 55.54 13.43 55.54 10.93 59.035 10.93 59.035 9.375 ;
      RECT 52.94 2.165 53.14 7.13 ;
      POLYGON 53.735 1 53.735 2.665 53.555 2.665 53.555 4.22 55.405 4.22 55.405 2.665 55.225 2.665 55.225 1 ;
      RECT 55.72 3.98 56.12 5.68 ;
      RECT 59.18 2.165 59.38 7.13 ;
      RECT 59.66 6.73 59.86 11.545 ;
      POLYGON 59.975 1 59.975 2.665 59.795 2.665 59.795 4.22 61.645 4.22 61.645 2.665 61.465 2.665 61.465 1 ;
      RECT 61.96 3.98 62.36 5.68 ;
      POLYGON 63.155 9.375 63.155 10.93 66.86 10.93 66.86 13.43 67.06 13.43 67.06 10.93 70.555 10.93 70.555 9.375 ;
      RECT 65.42 2.165 65.62 7.13 ;
      POLYGON 66.215 1 66.215 2.665 66.035 2.665 66.035 4.22 67.885 4.22 67.885 2.665 67.705 2.665 67.705 1 ;
      RECT 68.2 3.98 68.6 5.68 ;
      RECT 70.22 1.27 70.42 9.165 ;
      RECT 71.18 6.73 71.38 11.545 ;
      RECT 71.66 2.165 71.86 7.13 ;
      POLYGON 72.455 1 72.455 2.665 72.275 2.665 72.275 4.22 74.125 4.22 74.125 2.665 73.945 2.665 73.945 1 ;
      RECT 74.06 8.875 74.26 11.435 ;
      RECT 74.44 3.98 74.84 5.68 ;
      POLYGON 74.675 9.375 74.675 10.93 76.525 10.93 76.525 10.75 77.88 10.75 77.88 13.135 79.08 13.135 79.08 9.5 77.88 9.5 77.88 9.55 76.525 9.55 76.525 9.375 ;
      RECT 77.9 2.165 78.1 4.725 ;
      POLYGON 81.09 2.645 81.09 2.69 80.365 2.69 80.365 2.665 78.515 2.665 78.515 4.22 80.365 4.22 80.365 4.195 81.09 4.195 81.09 5.68 82.59 5.68 82.59 2.645 ;
      RECT 79.12 4.525 80.72 8.99 ;
      RECT 80.915 9.375 82.765 10.93 ;
    LAYER Metal3 ;
      RECT 3.63 6.78 71.91 7.08 ;
      RECT 3.73 4.15 4.43 4.85 ;
      RECT 7.72 9.79 82.59 10.79 ;
      RECT 9.21 11.4 28.23 11.7 ;
      RECT 10.65 12.24 39.75 12.54 ;
      RECT 12.09 5.94 51.27 6.24 ;
      RECT 13.53 1.32 70.47 1.62 ;
      RECT 15.23 7.44 80.77 8.94 ;
      RECT 17.37 13.08 67.11 13.38 ;
      RECT 55.67 4.03 82.64 5.63 ;
    LAYER Metal4 ;
      RECT 3.73 4.15 4.43 4.85 ;
      RECT 25.33 7.84 26.03 8.54 ;
    LAYER Metal5 ;
      RECT 0.3 1.4 13.05 14.15 ;
      RECT 25.18 7.69 26.18 8.69 ;
    LAYER TopMetal1 ;
      POLYGON 1.005 2.105 1.005 13.445 12.345 13.445 12.345 9.01 26.31 9.01 26.31 7.37 12.345 7.37 12.345 2.105 ;
  END
END cml_bias
