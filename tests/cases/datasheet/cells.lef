VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO insh_tspc_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.440 BY 2.720 ;
  SITE unithd ;
END insh_tspc_dff_1

MACRO sky130_fd_sc_hd__dfxtp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.360 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__dfxtp_1

END LIBRARY
