# Template check case: the template's site
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE ev_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.96 BY 7.56 ;
END ev_site

END LIBRARY
