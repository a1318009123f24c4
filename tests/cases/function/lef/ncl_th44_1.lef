VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th44_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th44_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_th44_1

END LIBRARY
