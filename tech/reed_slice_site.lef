VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE reed_slice_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 10.88 ;
END reed_slice_site

END LIBRARY
