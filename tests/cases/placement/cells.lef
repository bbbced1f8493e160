# Hand-made macros for the placement report tests
VERSION 5.7 ;

MACRO ROWCELL
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
  SITE CMLSite ;
END ROWCELL

MACRO CML_TAPFILL
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
  SITE CMLSite ;
END CML_TAPFILL

MACRO KITCELL
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END KITCELL

END LIBRARY
