VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE unithd
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.5 BY 3.0 ;

SITE unithddbl
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.5 BY 6.0 ;
END unithddbl

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.5 0.4 ;
  OFFSET 0.25 0.2 ;
  WIDTH 0.2 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.21 ;
  AREA 0.07 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.18 ;
  # SPACING 0.9 ;
  SPACING 0.2 ;
  ENCLOSURE BELOW 0 0 ;
  ENCLOSURE ABOVE 0.04 0.07 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.4 ;
  OFFSET 0.2 ;
  WIDTH 0.15 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.16
     WIDTH 3 0.3 ;
  AREA 0.09 ;
END met1

VIA L1M1_PR DEFAULT
  LAYER mcon ;
  RECT -0.09 -0.09 0.09 0.09 ;
  LAYER li1 ;
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met1 ;
  RECT -0.16 -0.13 0.16 0.13 ;
END L1M1_PR

VIA L1M1_PR_R DEFAULT
  LAYER mcon ;
  RECT -0.09 -0.09 0.09 0.09 ;
  LAYER li1 ;
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met1 ;
  RECT -0.13 -0.16 0.13 0.16 ;
END L1M1_PR_R

END LIBRARY
