VERSION 5.8 ;

SITE cml_site
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 22.68 ;
END cml_site
