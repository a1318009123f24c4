VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th22ri_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th22ri_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_th22ri_1

END LIBRARY
