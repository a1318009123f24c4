VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th23s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th23s_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_th23s_1

END LIBRARY
