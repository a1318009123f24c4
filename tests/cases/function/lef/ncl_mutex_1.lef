VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_mutex_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_mutex_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_mutex_1

END LIBRARY
