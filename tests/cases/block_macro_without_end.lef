VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exsyl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exsyl_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;

END LIBRARY
