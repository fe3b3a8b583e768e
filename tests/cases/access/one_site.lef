# One-site pin case: pin A of case_one_site offers one on-grid Via1 site, at (0.48, 1.68); B offers two, on
# two Metal2 tracks. The access survey must report A short.
VERSION 5.7 ;
MACRO case_one_site
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
  SITE ebd_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.85 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.88 1.92 5.2 ;
    END
  END VDD
END case_one_site
END LIBRARY
