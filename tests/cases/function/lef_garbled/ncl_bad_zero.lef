VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_bad_zero
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_bad_zero 0 0 ;
  SIZE 0 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_bad_zero

END LIBRARY
