VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO insh_test_dff_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.90 BY 2.72 ;
  SITE unithd ;
END insh_test_dff_2

MACRO insh_test_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.52 BY 2.72;
  SITE unithd ;
  PIN Q
    DIRECTION OUTPUT ;
  END Q
END insh_test_dff

MACRO insh_test_no_size
  CLASS CORE ;
  SITE unithd ;
END insh_test_no_size

MACRO insh_test_no_by
  CLASS CORE ;
  SIZE 5.52 2.72 ;
END insh_test_no_by

MACRO insh_test_garbled
  CLASS CORE ;
  SIZE 5.52 BY 2,72 ;
END insh_test_garbled

END LIBRARY
