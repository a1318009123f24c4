VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th24_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th24_1 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_th24_1

END LIBRARY
