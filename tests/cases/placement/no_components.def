# Hand-made case for the placement report tests
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 15120 ) ;
ROW ROW_0 CMLSite 0 0 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 CMLSite 0 7560 FS DO 10 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 0 N DO 10 BY 1 STEP 480 0 ;
NETS 3 ;
    - VBN ( PIN VBN ) ( u1 VBN ) ( u2 VBN ) + USE SIGNAL
      + ROUTED Metal3 ( 720 840 0 ) ( * 1260 )
      NEW Metal3 ( 720 1260 ) ( 2160 * ) Via3_XY
      NEW Metal4 ( 2160 1260 ) ( * 8400 ) RECT ( -100 0 100 200 ) ;
    - VBP ( PIN VBP ) ( u1 VBP ) ( u2 VBP ) + USE SIGNAL ;
    - VBPT ( PIN VBPT ) ( u1 VBPT ) ( u2 VBPT ) + USE SIGNAL ;
END NETS
END DESIGN
