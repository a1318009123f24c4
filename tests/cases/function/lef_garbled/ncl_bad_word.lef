VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_bad_word
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_bad_word 0 0 ;
  SIZE abc BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END ncl_bad_word

END LIBRARY
