VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th33_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th33_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_th33_1

END LIBRARY
