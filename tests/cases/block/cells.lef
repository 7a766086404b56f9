VERSION 5.7 ;
MACRO insh_test_dff
  CLASS CORE ;
  SIZE 5.52 BY 2.72 ;
END insh_test_dff
MACRO nokit_dff
  CLASS CORE ;
  SIZE 6.44 BY 2.72 ;
END nokit_dff
END LIBRARY
