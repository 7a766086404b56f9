VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO insh_plat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.060 BY 2.720 ;
  SITE unithd ;
END insh_plat_1

MACRO insh_pgen_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.440 BY 2.720 ;
  SITE unithd ;
END insh_pgen_1

MACRO sky130_fd_sc_hd__dlxtp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.520 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__dlxtp_1

END LIBRARY
