VERSION 5.8 ;

MACRO cml_term_100
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_term_100 0 0 ;
  SIZE 45.12 BY 22.68 ;
  SYMMETRY X Y ;
  SITE cml_site ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.2 2.95 10.8 7.865 ;
    END
  END P
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.24 2.95 21.84 7.865 ;
    END
  END N
  PIN CT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.26 9.79 12.26 12.94 ;
    END
  END CT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 45.12 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 45.12 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 45.12 1 ;
      LAYER Metal2 ;
        RECT 0 -1 45.12 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 1.15 7.57 11.18 7.87 ;
      RECT 1.22 9.785 22.18 18.185 ;
      RECT 12.19 7.57 22.18 7.87 ;
    LAYER Metal2 ;
      RECT 42.46 11.84 43.46 12.94 ;
    LAYER Metal3 ;
      RECT 1.81 0.15 2.51 0.85 ;
      RECT 7.57 0.15 8.27 0.85 ;
      RECT 11.21 11.89 43.51 12.89 ;
      RECT 13.33 0.15 14.03 0.85 ;
      RECT 19.09 0.15 19.79 0.85 ;
      RECT 24.85 0.15 25.55 0.85 ;
      RECT 30.61 0.15 31.31 0.85 ;
      RECT 36.37 0.15 37.07 0.85 ;
      RECT 40.21 0.15 40.91 0.85 ;
    LAYER Metal4 ;
      RECT 1.81 0.15 2.51 0.85 ;
      RECT 7.57 0.15 8.27 0.85 ;
      RECT 13.33 0.15 14.03 0.85 ;
      RECT 19.09 0.15 19.79 0.85 ;
      RECT 24.85 0.15 25.55 0.85 ;
      RECT 30.61 0.15 31.31 0.85 ;
      RECT 36.37 0.15 37.07 0.85 ;
      RECT 40.21 0.15 40.91 0.85 ;
      RECT 42.61 12.04 43.31 12.74 ;
    LAYER Metal5 ;
      POLYGON 1.81 0.15 1.81 0.74 0.5 0.74 0.5 21.94 41.7 21.94 41.7 0.74 40.91 0.74 40.91 0.15 40.21 0.15 40.21 0.74 37.07 0.74 37.07 0.15 36.37 0.15 36.37 0.74 31.31 0.74 31.31 0.15 30.61 0.15 30.61 0.74 25.55 0.74 25.55 0.15 24.85 0.15 24.85 0.74 19.79 0.74 19.79 0.15 19.09 0.15 19.09 0.74 14.03 0.74 14.03 0.15 13.33 0.15 13.33 0.74 8.27 0.74 8.27 0.15 7.57 0.15 7.57 0.74 2.51 0.74 2.51 0.15 ;
      RECT 42.46 11.89 43.46 12.89 ;
    LAYER TopMetal1 ;
      POLYGON 1.57 1.89 1.57 20.79 40.63 20.79 40.63 13.21 43.59 13.21 43.59 11.57 40.63 11.57 40.63 1.89 ;
  END
END cml_term_100
