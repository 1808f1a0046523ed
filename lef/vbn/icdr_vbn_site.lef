VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE icdr_vbn_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.880 ;
END icdr_vbn_site

END LIBRARY
