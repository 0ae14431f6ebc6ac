VERSION 5.8 ;

MACRO cml_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_dff_1 0 0 ;
  SIZE 54.72 BY 22.68 ;
  SYMMETRY X Y ;
  SITE cml_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 8.35 2.26 16.47 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.18 8.35 11.38 19.77 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.58 1.305 13.78 8.25 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 2.165 1.78 8.05 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.7 11.18 37.7 16.47 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.46 11.18 31.46 14.87 ;
    END
  END Q_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.21 54.72 2.41 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 54.72 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 54.72 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 54.72 1 ;
      LAYER Metal2 ;
        RECT 0 -1 54.72 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 1.53 2.19 4.575 2.43 ;
      RECT 2.01 8.9 4.575 9.14 ;
      RECT 2.12 14.16 5.08 14.88 ;
      RECT 2.12 20.71 5.08 21.68 ;
      RECT 2.675 4.46 4.525 5.18 ;
      RECT 2.675 11.17 4.525 11.89 ;
      RECT 3.25 2.665 3.95 4.22 ;
      RECT 3.25 9.375 3.95 10.93 ;
      RECT 8.36 14.16 11.32 14.88 ;
      RECT 8.36 20.71 11.32 21.68 ;
      RECT 8.865 2.19 13.83 2.43 ;
      RECT 8.865 8.9 11.43 9.14 ;
      RECT 8.915 4.46 10.765 5.18 ;
      RECT 8.915 11.17 10.765 11.89 ;
      RECT 9.49 2.665 10.19 4.22 ;
      RECT 9.49 9.375 10.19 10.93 ;
      RECT 15.105 2.19 18.2 2.43 ;
      RECT 15.105 8.9 17.67 9.14 ;
      RECT 15.155 4.46 17.005 5.18 ;
      RECT 15.155 11.17 17.005 11.89 ;
      RECT 15.73 2.665 16.43 4.22 ;
      RECT 15.73 9.375 16.43 10.93 ;
      RECT 19.96 1.25 22.92 1.97 ;
      RECT 19.96 5.67 26.74 7.17 ;
      RECT 20.73 8.9 23.295 9.14 ;
      RECT 21.395 11.17 23.245 11.89 ;
      RECT 21.97 9.375 22.67 10.93 ;
      RECT 23.78 1 26.74 1.97 ;
      RECT 28.89 2.19 31.935 2.43 ;
      RECT 29.37 8.9 31.935 9.14 ;
      RECT 29.48 14.16 32.44 14.88 ;
      RECT 29.48 21.17 32.44 21.68 ;
      RECT 30.035 4.46 31.885 5.18 ;
      RECT 30.035 11.17 31.885 11.89 ;
      RECT 30.61 2.665 31.31 4.22 ;
      RECT 30.61 9.375 31.31 10.93 ;
      RECT 35.72 14.16 38.68 14.88 ;
      RECT 35.72 21.17 38.68 21.68 ;
      RECT 36.225 2.19 41.19 2.43 ;
      RECT 36.225 8.9 38.79 9.14 ;
      RECT 36.275 4.46 38.125 5.18 ;
      RECT 36.275 11.17 38.125 11.89 ;
      RECT 36.85 2.665 37.55 4.22 ;
      RECT 36.85 9.375 37.55 10.93 ;
      RECT 42.465 2.19 45.56 2.43 ;
      RECT 42.465 8.9 45.03 9.14 ;
      RECT 42.515 4.46 44.365 5.18 ;
      RECT 42.515 11.17 44.365 11.89 ;
      RECT 43.09 2.665 43.79 4.22 ;
      RECT 43.09 9.375 43.79 10.93 ;
      RECT 47.32 1.25 50.28 1.97 ;
      RECT 47.32 5.67 54.1 7.17 ;
      RECT 48.09 8.9 50.655 9.14 ;
      RECT 48.755 11.17 50.605 11.89 ;
      RECT 49.33 9.375 50.03 10.93 ;
      RECT 51.14 1 54.1 1.97 ;
    LAYER Metal2 ;
      RECT 1.81 11.65 2.06 12.35 ;
      POLYGON 1.81 16.07 1.81 16.77 2.51 16.77 2.51 16.07 2.26 16.07 2.26 16.47 2.06 16.47 2.06 16.07 ;
      RECT 2.26 11.65 2.51 12.35 ;
      POLYGON 2.675 2.665 2.675 4.22 4.525 4.22 4.525 3.94 6.46 3.94 6.46 5.7 7.46 5.7 7.46 3.94 8.915 3.94 8.915 4.22 10.765 4.22 10.765 2.665 8.915 2.665 8.915 2.94 7.46 2.94 7.46 2.895 6.46 2.895 6.46 2.94 4.525 2.94 4.525 2.665 ;
      POLYGON 3.1 4.47 3.1 9.375 2.675 9.375 2.675 10.93 4.525 10.93 4.525 10.65 8.915 10.65 8.915 10.93 10.765 10.93 10.765 9.375 8.915 9.375 8.915 9.65 4.525 9.65 4.525 9.375 4.1 9.375 4.1 4.47 ;
      RECT 3.1 11.18 4.1 14.87 ;
      RECT 9.34 4.47 10.34 6.96 ;
      POLYGON 9.34 11.18 9.34 16.47 9.49 16.47 9.49 16.77 10.19 16.77 10.19 16.47 10.34 16.47 10.34 11.18 ;
      POLYGON 10.93 19.37 10.93 20.07 11.63 20.07 11.63 19.37 11.38 19.37 11.38 19.77 11.18 19.77 11.18 19.37 ;
      POLYGON 12.22 6.06 12.22 10.7 13.22 10.7 13.22 10.65 15.155 10.65 15.155 10.93 17.005 10.93 17.005 9.375 15.155 9.375 15.155 9.65 13.22 9.65 13.22 6.06 ;
      POLYGON 20.86 1.26 20.86 2.94 17.005 2.94 17.005 2.665 15.155 2.665 15.155 4.22 17.005 4.22 17.005 3.94 20.86 3.94 20.86 3.99 21.86 3.99 21.86 1.26 ;
      RECT 15.58 4.47 16.58 5.7 ;
      POLYGON 15.58 11.18 15.58 19.77 15.73 19.77 15.73 20.07 16.43 20.07 16.43 19.77 16.58 19.77 16.58 11.18 ;
      RECT 17.42 8.875 17.62 14.1 ;
      RECT 17.8 2.11 18.2 2.51 ;
      RECT 20.78 8.875 20.98 12.84 ;
      POLYGON 23.74 6.06 23.74 9.65 23.245 9.65 23.245 9.375 21.395 9.375 21.395 10.93 23.245 10.93 23.245 10.65 23.74 10.65 23.74 10.7 24.74 10.7 24.74 6.06 ;
      RECT 21.82 11.18 22.82 14.655 ;
      RECT 28.94 1.305 29.14 2.455 ;
      POLYGON 29.42 8.35 29.42 16.07 29.17 16.07 29.17 16.77 29.87 16.77 29.87 16.07 29.62 16.07 29.62 8.35 ;
      POLYGON 30.035 2.665 30.035 4.22 31.885 4.22 31.885 3.94 33.82 3.94 33.82 5.7 34.82 5.7 34.82 3.94 36.275 3.94 36.275 4.22 38.125 4.22 38.125 2.665 36.275 2.665 36.275 2.94 34.82 2.94 34.82 2.895 33.82 2.895 33.82 2.94 31.885 2.94 31.885 2.665 ;
      POLYGON 30.46 4.47 30.46 9.375 30.035 9.375 30.035 10.93 31.885 10.93 31.885 10.65 36.275 10.65 36.275 10.93 38.125 10.93 38.125 9.375 36.275 9.375 36.275 9.65 31.885 9.65 31.885 9.375 31.46 9.375 31.46 4.47 ;
      RECT 36.7 4.47 37.7 6.96 ;
      RECT 36.85 16.47 37.55 16.77 ;
      POLYGON 38.54 8.35 38.54 19.37 38.29 19.37 38.29 20.07 38.99 20.07 38.99 19.37 38.74 19.37 38.74 8.35 ;
      POLYGON 39.58 6.06 39.58 10.7 40.58 10.7 40.58 10.65 42.515 10.65 42.515 10.93 44.365 10.93 44.365 9.375 42.515 9.375 42.515 9.65 40.58 9.65 40.58 6.06 ;
      RECT 40.94 2.165 41.14 7.515 ;
      POLYGON 48.22 1.26 48.22 2.94 44.365 2.94 44.365 2.665 42.515 2.665 42.515 4.22 44.365 4.22 44.365 3.94 48.22 3.94 48.22 3.99 49.22 3.99 49.22 1.26 ;
      RECT 42.94 4.47 43.94 5.7 ;
      POLYGON 42.94 11.18 42.94 19.77 43.09 19.77 43.09 20.07 43.79 20.07 43.79 19.77 43.94 19.77 43.94 11.18 ;
      RECT 44.78 8.875 44.98 14.1 ;
      RECT 45.16 2.11 45.56 2.51 ;
      RECT 48.14 8.875 48.34 12.84 ;
      POLYGON 51.1 6.06 51.1 9.65 50.605 9.65 50.605 9.375 48.755 9.375 48.755 10.93 50.605 10.93 50.605 10.65 51.1 10.65 51.1 10.7 52.1 10.7 52.1 6.06 ;
      RECT 49.18 11.18 50.18 14.1 ;
    LAYER Metal3 ;
      RECT 1.53 7.235 41.19 7.465 ;
      RECT 1.81 11.65 2.51 12.35 ;
      RECT 1.81 16.07 2.51 16.77 ;
      RECT 3.05 11.99 21.03 12.79 ;
      RECT 4.21 21.83 4.91 22.53 ;
      RECT 6.41 4.85 16.63 5.65 ;
      RECT 8.05 21.83 8.75 22.53 ;
      RECT 9.29 6.11 24.79 6.91 ;
      RECT 9.29 13.25 22.87 14.05 ;
      RECT 9.49 16.07 10.19 16.77 ;
      RECT 10.93 19.37 11.63 20.07 ;
      RECT 13.53 1.355 29.19 1.585 ;
      RECT 15.53 15.215 38.79 15.445 ;
      RECT 15.73 19.37 16.43 20.07 ;
      RECT 21.77 14.375 29.67 14.605 ;
      RECT 29.17 16.07 29.87 16.77 ;
      RECT 30.41 11.99 48.39 12.79 ;
      RECT 33.77 4.85 43.99 5.65 ;
      RECT 36.65 6.11 52.15 6.91 ;
      RECT 36.65 13.25 50.23 14.05 ;
      RECT 36.85 16.07 37.55 16.77 ;
      RECT 38.29 19.37 38.99 20.07 ;
      RECT 43.09 19.37 43.79 20.07 ;
    LAYER Metal4 ;
      RECT 1.81 11.65 2.51 12.35 ;
      RECT 1.81 16.07 2.51 16.77 ;
      RECT 4.21 21.83 4.91 22.53 ;
      RECT 8.05 21.83 8.75 22.53 ;
      RECT 9.49 16.07 10.19 16.77 ;
      RECT 10.93 19.37 11.63 20.07 ;
      RECT 15.73 19.37 16.43 20.07 ;
      RECT 29.17 16.07 29.87 16.77 ;
      RECT 36.85 16.07 37.55 16.77 ;
      RECT 38.29 19.37 38.99 20.07 ;
      RECT 43.09 19.37 43.79 20.07 ;
    LAYER Metal5 ;
      RECT 1.66 11.5 2.66 12.5 ;
      RECT 1.66 15.92 2.66 16.92 ;
      POLYGON 2.96 10.4 2.96 13.6 4.21 13.6 4.21 22.53 4.91 22.53 4.91 13.6 6.16 13.6 6.16 10.4 ;
      POLYGON 6.8 18.12 6.8 21.32 8.05 21.32 8.05 22.53 8.75 22.53 8.75 21.32 10 21.32 10 18.12 ;
      RECT 8.665 15.245 11.015 17.595 ;
      RECT 10.78 19.22 11.78 20.22 ;
      RECT 14.905 18.545 17.255 20.895 ;
      RECT 29.02 15.92 30.02 16.92 ;
      RECT 36.025 15.245 38.375 17.595 ;
      RECT 38.14 19.22 39.14 20.22 ;
      RECT 42.265 18.545 44.615 20.895 ;
    LAYER TopMetal1 ;
      RECT 1.53 11.18 5.57 12.82 ;
      RECT 1.53 15.6 10.85 17.24 ;
      RECT 7.39 18.9 17.09 20.54 ;
      RECT 28.89 15.6 38.21 17.24 ;
      RECT 38.01 18.9 44.45 20.54 ;
  END
END cml_dff_1
