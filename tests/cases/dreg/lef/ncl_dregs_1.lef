VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_dregs_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_dregs_1 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_dregs_1

END LIBRARY
