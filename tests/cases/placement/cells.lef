# Hand-made macros for the placement report tests
VERSION 5.7 ;

MACRO ROWCELL
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
  SITE CMLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END ROWCELL

MACRO CML_TAPFILL
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
  SITE CMLSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END CML_TAPFILL

MACRO KITCELL
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END A
END KITCELL

END LIBRARY
