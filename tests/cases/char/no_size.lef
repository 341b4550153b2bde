VERSION 5.7 ;
MACRO kolm__and3_static_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE kolm_dbl ;
END kolm__and3_static_1
END LIBRARY
