VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Birdiv tall12 site; layers come from the kit's sg13g2_tech.lef.
SITE tall12site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END tall12site

END LIBRARY
