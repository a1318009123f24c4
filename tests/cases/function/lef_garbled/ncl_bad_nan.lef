VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_bad_nan
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_bad_nan 0 0 ;
  SIZE NaN BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_bad_nan

END LIBRARY
