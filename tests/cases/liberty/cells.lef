VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_fd__inv_12
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.44 BY 2.72 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.5 0.5 ;
    END
  END A
END case_fd__inv_12

MACRO case_fd__inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
END case_fd__inv_1

MACRO case_fd__nosize_1
  CLASS CORE ;
END case_fd__nosize_1

END LIBRARY
