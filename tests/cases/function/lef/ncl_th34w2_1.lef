VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th34w2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th34w2_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_th34w2_1

END LIBRARY
