VERSION 5.7 ;
MACRO wide
  CLASS CORE ;
  SIZE 4.600 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END wide
SITE case_site
  SIZE 0.460 BY 2.720 ;
END case_site
MACRO sizeless
  CLASS CORE ;
END sizeless
MACRO tall
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END tall

MACRO garbled
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.300 BY ;
END garbled

MACRO twice
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 1.840 BY 2.720 ;
END twice

MACRO flat
  CLASS CORE ;
  SIZE 1.380 BY 0 ;
END flat

MACRO unended
  SIZE 1.380 BY 2.720 ;
END LIBRARY
