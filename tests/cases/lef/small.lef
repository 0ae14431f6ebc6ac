VERSION 5.8 ;

MACRO small
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN small 0 0 ;
  SIZE 1.44 BY 22.68 ;
  SYMMETRY X Y ;
  SITE cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.19 8 0.29 10 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.15 8 1.25 12 ;
    END
  END Y
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 21.68 1.44 23.68 ;
      LAYER Metal2 ;
        RECT 0 21.68 1.44 23.68 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 1.44 1 ;
      LAYER Metal2 ;
        RECT 0 -1 1.44 1 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.2 5 1.24 5.16 ;
  END
END small
